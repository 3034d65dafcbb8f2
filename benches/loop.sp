loop bench
.include $ROOT/benches/harness.spice

* QUIET AGGRESSOR
Vagg src 0 0

* LOOP PROBE
* The harness's Vprobe and Iprobe break FB between the macro and the ring, so the loop is read
* with both sides loaded. The sweep stops at 5 GHz, above the 3 GHz corner of the substrate's
* own 50 ps time constant, where the RC bench network stops being a fair model of the silicon.

.control
set num_threads=1
let worst = vector(3)
let n = 0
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
  let tm = mag(t)
  let worst[n] = vecmax(tm)
  let g = worst[n]
  echo "loop_gain_code$c = $&g"
  let n = n + 1
end
let gain_max = vecmax(worst)
echo "gain_max = $&gain_max"
.endc
.end
