Kustun code step bench: Vcnt2 settling after a trim code change
*-------------------------------------------------------------------------------
* code_step.sp    Vcnt2 settling after a trim code write
*-------------------------------------------------------------------------------
.include spice/kustun_coil.sp

*---- supplies
vsup    vdd_src   0       {vdd}
rsup    vdd_src   vdd     0.2
vsupd   vddd_src  0       {vddd}
rsupd   vddd_src  vddd    1

*---- trim pins and enable, set by alter in each run
vtrim0  t0_src    0       pwl(0 0)
vtrim1  t1_src    0       pwl(0 0)
vtrim2  t2_src    0       pwl(0 0)
vtrim3  t3_src    0       pwl(0 0)
ven     en_src    0       pwl(0 0)
rtrim0  t0_src    trim0   1k
rtrim1  t1_src    trim1   1k
rtrim2  t2_src    trim2   1k
rtrim3  t3_src    trim3   1k
ren     en_src    en      1k

*---- DAC
xdac    vdd vddd 0 trim0 trim1 trim2 trim3 en vcnt2 en_hv enb_hv  kustun_dac

*---- core at DC
* TP and TN are one node, so the pair runs as two diodes on the coil's
* halves in parallel. CT then carries the core's DC current and load, and
* the core cannot oscillate, which would need picosecond steps.
xfollow vdd  vcnt2  ct  en_hv  0       kustun_follower
xcoil   tank tank   ct                 kustun_coil
xpair   tank tank   0                  kustun_pair

*---- top cell's wire loads
c_ct    ct     0  30f
c_vcnt2 vcnt2  0  20f

*---- detector and tester loads
xdet    vdd 0 tank tank ct en_hv enb_hv det rep  kustun_detector
cdet    det  0  2p
rdet    det  0  1meg
crep    rep  0  2p
rrep    rep  0  1meg

.csparam logic = {vddd}

.control
set num_threads=1
* Newton from zero fails at tt and ss_cold and costs a third of a second
* before gmin stepping, at each of its operating points.
option noopiter
* Trapezoidal steps stopped with a timestep too small 3 ns after the step
* from 1111 to 0000 with EN high at ss_cold; Gear steps run through, and
* move every settling time by under 2 ns.
option method=gear

*---- steps and windows
* Each window is over five times the slowest settling of its step at any
* corner (ss_cold), so that a DAC twice as slow is still measured, and a
* step that needs more than half of its window fails.
* At tt a 5 ns step limit moves every figure by under 1 ns.
set names   = ( "0111_1000" "1000_0111" "0000_1111" "1111_0000" )
set starts  = ( 7 8 0 15 )
set windows = ( 4u 4u 12u 8u )
let edge    = 100n
let rise    = 1n
let tstep   = 20n
set failed  = 0

*---- DC table, EN high
* One operating point a code, in Gray-code order, so that each starts from
* the one before with a single trim bit changed. A DC sweep of two bits,
* which changes both between codes 5 and 6, lost the DAC's operating point
* there at ss_cold, and ngspice fell back to a false transient one
* (doc/notes/operating_point.rst, section 4).
alter @ven[pwl] = [ 0 $&logic ]
foreach code 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
  let level0 = ($code % 2) * logic
  let level1 = (floor($code / 2) % 2) * logic
  let level2 = (floor($code / 4) % 2) * logic
  let level3 = floor($code / 8) * logic
  alter @vtrim0[pwl] = [ 0 $&level0 ]
  alter @vtrim1[pwl] = [ 0 $&level1 ]
  alter @vtrim2[pwl] = [ 0 $&level2 ]
  alter @vtrim3[pwl] = [ 0 $&level3 ]
  op
  let tap = v(vcnt2)
  set tap{$code} = "$&tap"
  destroy all
end
set taps = ( $tap0 $tap1 $tap2 $tap3 $tap4 $tap5 $tap6 $tap7 $tap8 $tap9 $tap10 $tap11 $tap12 $tap13 $tap14 $tap15 )

*---- smallest step
* Vcnt2 must rise with the code. A table that does not has come from a
* false operating point, such as a reference at zero current.
let code = 1
let smallest = 1
while code < 16
  let next  = code + 1
  let below = code - 1
  let step  = $taps[$&next] - $taps[$&code]
  if step <= 0
    echo "code_step: Vcnt2 does not rise from code $&below to $&code"
    set failed = 1
  end
  if step < smallest
    let smallest = step
  end
  let code = code + 1
end
let min_step_mv = 1000 * smallest
echo "min_step_mv = $&min_step_mv"
let band = smallest / 4

*---- code steps
* Both steps of a pair run before either is judged, because each starts
* from the DC point of its first code, which is the other's settled level.
* A vector made while an analysis is current belongs to its plot, so the
* loop's own vectors are made in the const plot.
set worst = 0
foreach enable 1 0
  let enable_level = $enable * logic
  alter @ven[pwl] = [ 0 $&enable_level ]
  foreach pair 1 3
    let second = $pair + 1
    set runs   = ( )
    set levels = ( )
    foreach index $pair $&second
      let start  = $starts[$index]
      let finish = 15 - start
      let stop   = edge + $windows[$index]
      let switch = edge + rise
      let from0  = (start % 2) * logic
      let from1  = (floor(start / 2) % 2) * logic
      let from2  = (floor(start / 4) % 2) * logic
      let from3  = floor(start / 8) * logic
      let to0    = (finish % 2) * logic
      let to1    = (floor(finish / 2) % 2) * logic
      let to2    = (floor(finish / 4) % 2) * logic
      let to3    = floor(finish / 8) * logic
      alter @vtrim0[pwl] = [ 0 $&from0 $&edge $&from0 $&switch $&to0 ]
      alter @vtrim1[pwl] = [ 0 $&from1 $&edge $&from1 $&switch $&to1 ]
      alter @vtrim2[pwl] = [ 0 $&from2 $&edge $&from2 $&switch $&to2 ]
      alter @vtrim3[pwl] = [ 0 $&from3 $&edge $&from3 $&switch $&to3 ]
      tran $&tstep $&stop 0 $&tstep
      let level = v(vcnt2)[0]
      set runs   = ( $runs $curplot )
      set levels = ( $levels $&level )
      setplot const
    end

    * last sample outside the band, then the crossing to the next sample
    set own   = 1
    set other = 2
    foreach index $pair $&second
      set name = "$names[$index]"
      setplot $runs[$own]
      let window  = $windows[$index]
      let excess  = abs(v(vcnt2) - $levels[$other]) - band
      let samples = vector(length(time))
      let last    = vecmax((excess gt 0) * samples)
      let tend    = time[length(time) - 1]
      if tend < edge + window - 1n
        echo "code_step: step $name, EN $enable stopped at $&tend s"
        set failed = 1
      else
      if last >= length(time) - 1
        echo "code_step: step $name, EN $enable is outside the band at the end of its window"
        set failed = 1
      else
        let t0 = time[last]
        let t1 = time[last + 1]
        let e0 = excess[last]
        let e1 = excess[last + 1]
        let settle = (t0 + (t1 - t0) * e0 / (e0 - e1) - edge) / 1u
        if settle > 0.5 * window / 1u
          echo "code_step: step $name, EN $enable took $&settle us, over half of its window"
          set failed = 1
        end
        echo "settle_{$name}_en{$enable}_us = $&settle"
        if settle > $worst
          set worst = "$&settle"
        end
      end
      end
      set own   = 2
      set other = 1
    end
    destroy all
  end
end

if $failed = 0
  echo "settle_us = $worst"
end
.endc
.end
