*-------------------------------------------------------------------------------
* kustun_follower.sp    centre-tap source follower with enable
*-------------------------------------------------------------------------------
.subckt kustun_follower VDD VCNT2 CT EN_HV VSS

*---- follower
* 320/0.45 um: twice the beta of one pair device at equal length, which
* makes VCM insensitive to the threshold (beta ratio 1/2). Sixteen fingers
* of 20 um, one device a finger with half of a shared diffusion on either
* side, as for the pair.
xm_follow00  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow01  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow02  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow03  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow04  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow05  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow06  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow07  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow08  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow09  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow10  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow11  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow12  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow13  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow14  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_follow15  VDD  VCNT2  src  VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u

*---- source resistor
* 20 ohm from three 10/2 um bars: gives CT a real output resistance so the
* amplitude grows smoothly with Vcnt2, and is copied in the DAC foot.
xr_src1    src    mid    VSS  rppd  w=10u  l=2u
xr_src2    src    mid    VSS  rppd  w=10u  l=2u
xr_src3    src    mid    VSS  rppd  w=10u  l=2u

*---- enable switch
* 400/0.45 um NMOS: about 2.4 V of gate drive when on, under 3 ohm in series.
* Twenty fingers of 20 um, one device a finger.
xm_enable00  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable01  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable02  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable03  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable04  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable05  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable06  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable07  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable08  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable09  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable10  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable11  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable12  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable13  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable14  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable15  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable16  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable17  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable18  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u
xm_enable19  mid  EN_HV  CT   VSS  sg13_hv_nmos  w=20u  l=0.45u  ng=1  as=3.8p ad=3.8p ps=20.38u pd=20.38u

.ends kustun_follower
