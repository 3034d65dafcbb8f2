loop gain plot
.include $ROOT/benches/harness.spice

* QUIET AGGRESSOR
Vagg src 0 0

* LOOP PROBE
* The same two-source reading as the loop bench, with the harness's Vprobe and Iprobe.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
foreach c 0 16 31
  alterparam code = $c
  reset
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1e5 5e9
  let tv = -v(fbm)/v(fb)
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1e5 5e9
  let iab = -i(vprobe)
  let ti = iab/(1+iab)
  let t = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
  let gain = mag(t)
  let phase_deg = 180/pi*cph(t)
  set name = "loop_gain_code{$c}.txt"
  wrdata $name gain phase_deg
  let peak = vecmax(gain)
  echo "loop_gain_code$c = $&peak"
end
.endc
.end
