power bench
.include $ROOT/benches/harness.spice

* QUIET AGGRESSOR
Vagg src 0 0

.control
set num_threads=1

* SUPPLY RAMP FROM 0 V
* The latches then start as they would at power-up.
alterparam vstart = 0
reset
tran 0.1n 1u
let supply_w = -i(vdd)*v(vdd)
meas tran supply_avg avg supply_w from=800n to=1u
let guarding_mw = supply_avg*1000
echo "guarding_mw = $&guarding_mw"
.endc
.end
