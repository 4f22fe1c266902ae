*-------------------------------------------------------------------------------
* kustun_follower.sp    centre-tap source follower with enable
*-------------------------------------------------------------------------------
.subckt kustun_follower VDD VCNT2 CT EN_HV VSS

*---- follower
* 320/0.45 um: twice the beta of one pair device at equal length, which
* makes VCM insensitive to the threshold (beta ratio 1/2).
xm_follow  VDD    VCNT2  src   VSS  sg13_hv_nmos  w=320u  l=0.45u  ng=16

*---- source resistor
* 20 ohm from three 10/2 um bars: gives CT a real output resistance so the
* amplitude grows smoothly with Vcnt2, and is copied in the DAC foot.
xr_src1    src    mid    VSS  rppd  w=10u  l=2u
xr_src2    src    mid    VSS  rppd  w=10u  l=2u
xr_src3    src    mid    VSS  rppd  w=10u  l=2u

*---- enable switch
* 400/0.45 um NMOS: about 2.4 V of gate drive when on, under 3 ohm in series.
xm_enable  mid    EN_HV  CT    VSS  sg13_hv_nmos  w=400u  l=0.45u  ng=20

.ends kustun_follower
