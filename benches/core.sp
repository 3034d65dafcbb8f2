core bench
.include $ROOT/circuits/bias_tree.spice
.include $ROOT/benches/substrate.spice

* SUPPLY, REFERENCE AND CODE
.include $ROOT/benches/code.spice
.param code=3
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Vcal calen 0 0

* CORE ON THE RINGS
* The rings see the substrate network with the aggressor's 50 ohm and the victim's load,
* so the core drives the impedances it meets in the macro.
Xbias vdd 0 iref calen vb1 vbp vmr vbd vbi bias_tree
Xcore vdd 0 sense fb vb1 vbp vmr c4 c3 c2 c1 c0 guard_core
Xsub agg sense fb mon inj vict 0 substrate
Vagg src 0 dc 0 ac 1
Ragg src agg 50
Rvict vict 0 50
Rinj inj 0 1meg

.control
set num_threads=1
let ph = vector(2)
let k = 0
foreach c 3 28
  alterparam code = $c
  reset
  ac lin 1 1e6 1e6
  let p1 = 180/pi*cph(v(fb)/v(sense))
  set p1 = $&p1
  ac lin 1 3e8 3e8
  let ph[k] = abs(180/pi*cph(v(fb)/v(sense)) - $p1)
  let k = k + 1
end
let phase300_deg = vecmax(ph)
let phase300_code3_deg = ph[0]
let phase300_code28_deg = ph[1]
echo "phase300_deg = $&phase300_deg"
echo "phase300_code3_deg = $&phase300_code3_deg"
echo "phase300_code28_deg = $&phase300_code28_deg"
.endc
.end
