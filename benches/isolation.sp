isolation bench
.include $ROOT/benches/harness.spice

* AGGRESSOR
Vagg src 0 dc 0 ac 1

.control
set num_threads=1
let codes = vector(32)
let r12 = vector(32)
let r300 = vector(32)
let r500 = vector(32)
let gain12 = vector(32)
let ph300 = vector(32)
let dc = vector(5)
let band = vector(2)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  if $c = 16
    let dc[0] = v(sense)*1000
    let dc[1] = v(fb)*1000
    let dc[2] = (v(xdut.xcore.p)-v(sense))*1000
    let dc[3] = (v(xdut.xcore.x)-v(fb))*1000
    let dc[4] = (v(vdd)-v(xdut.xcore.x))*1000
  end
  ac lin 1 12.5e6 12.5e6
  let r12[$c] = db(mag(v(vict2))/mag(v(vict)))
  let gain12[$c] = mag(v(fb)/v(sense))
  ac lin 1 1e6 1e6
  let ph300[$c] = -180/pi*cph(v(fb)/v(sense))
  .include $ROOT/benches/band.ctl
  let r300[$c] = band[0]
  let r500[$c] = band[1]
  let phase = cph(v(fb)/v(sense))
  let ph300[$c] = ph300[$c] + 180/pi*phase[0]
end

* BEST CODE AND ITS WORSE NEIGHBOUR
let best = 0
let k = 1
while k < 32
  if r12[k] > r12[best]
    let best = k
  end
  let k = k + 1
end
if best = 0
  let nb = 1
  let nb5 = r500[1]
else
  if best = 31
    let nb = 30
    let nb5 = r500[30]
  else
    let nb = best - 1
    if r300[best+1] < r300[best-1]
      let nb = best + 1
    end
    let nb5 = r500[best-1]
    if r500[best+1] < nb5
      let nb5 = r500[best+1]
    end
  end
end
* CHAIN PHASE AND STEP PER CODE
let phase300_code3_deg = ph300[3]
let phase300_code28_deg = ph300[28]
let step = vector(31)
let k = 0
while k < 31
  let step[k] = 100*(gain12[k+1] - gain12[k])/gain12[k]
  let k = k + 1
end
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)

let improvement_db = r300[nb]
let midcode_db = r300[16]
echo "improvement_db = $&improvement_db"
echo "improvement_500mhz_db = $&nb5"
echo "midcode_db = $&midcode_db"
echo "best_code = $&best"
echo "worse_neighbour = $&nb"
let vsense_mv = dc[0]
let vfb_mv = dc[1]
let p_margin_mv = dc[2]
let x_margin_mv = dc[3]
let x_headroom_mv = dc[4]
echo "vsense_mv = $&vsense_mv"
echo "vfb_mv = $&vfb_mv"
echo "p_margin_mv = $&p_margin_mv"
echo "x_margin_mv = $&x_margin_mv"
echo "x_headroom_mv = $&x_headroom_mv"
echo "phase300_code3_deg = $&phase300_code3_deg"
echo "phase300_code28_deg = $&phase300_code28_deg"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
print r12 r300 gain12 ph300
.endc
.end
