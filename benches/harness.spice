.include $ROOT/circuits/tether_guard.spice
.include $ROOT/benches/substrate.spice

* SUPPLY AND REFERENCE
.param code=16 vstart={vdd}
Vdd vdd 0 pwl(0 {vstart} 100n {vdd})
Iref vdd iref 10u
Rref vdd iref 1meg

.include $ROOT/benches/code.spice

* IDLE LOGIC
Vcal calen 0 0
Vinj injph 0 0
Vdem demodph 0 0
Vrst intrst 0 {vdd}
Vclk compclk 0 0

* GUARDED SUBSTRATE
* The loop probe sits between the macro's FB pin (fbm) and the ring (fb). Its sources are
* zero unless a deck sets them, so elsewhere it is a plain connection.
Xdut vdd 0 iref sense fbm mon inj c4 c3 c2 c1 c0 injph demodph intrst compclk calen compout tether_guard
Xsub agg sense fb mon inj vict 0 substrate
Vprobe fb fbm dc 0 ac 0
Iprobe 0 fb dc 0 ac 0
Ragg src agg 50
Rvict vict 0 50

* BASELINE, BOTH RINGS GROUNDED
Xbase agg2 0 0 mon2 inj2 vict2 0 substrate
Ragg2 src agg2 50
Rvict2 vict2 0 50
