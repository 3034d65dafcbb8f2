* tether-guard model bench, guard on the substrate network
* SESSIONS
* model.py fills in the words between at signs and runs the common part twice: with the
* section "*@ transistors" (bias tree and extracted core) and with the section "*@ model"
* (the Verilog-A model with the fitted parameters); MON is left unloaded in both, since the
* demodulator is judged in its own window
@PREAMBLE@
.include "@HEADER@"
.include "@ROOT@/benches/substrate.spice"

* SUPPLY AND CODE
.param code=0
Vdd vdd 0 {vdd}
.include "@ROOT@/benches/code.spice"

* GUARDED SUBSTRATE
* Vsense and Vfb read the guard's currents at its pins; Ifb drives FB in the second ac run,
* and Iinj stands for the injector's tone in the model's calibration record.
Vsense sense_pin sense 0
Vfb fb_pin fb 0
Xsub agg sense fb mon inj vict 0 substrate
Vagg src 0 dc 0 ac 1
Ragg src agg 50
Rvict vict 0 50
Rinj inj 0 1meg
Ifb 0 fb dc 0 ac 0
Iinj 0 inj dc 0 ac 0

* BASELINE, BOTH RINGS GROUNDED
Xbase agg2 0 0 mon2 inj2 vict2 0 substrate
Ragg2 src agg2 50
Rvict2 vict2 0 50

* SENSE RING RESISTANCE
* 1 mA into the sense ring of a third copy with FB grounded: V(ring) is R_SS in kohm.
Xring agg3 ring 0 mon3 inj3 vict3 0 substrate
Ragg3 agg3 0 50
Rvict3 vict3 0 50
Rinj3 inj3 0 1meg
Iring 0 ring dc 1m

*@ transistors
.include "@NETLIST@"
Iref vdd iref 10u
Rref vdd iref 1meg
Vcal calen 0 0
Xbias vdd 0 iref calen vb1 vbp vmr vbd vbi bias_tree
Xcore vdd 0 sense_pin fb_pin vb1 vbp vmr c4 c3 c2 c1 c0 guard_core
@CONTROL@
.end

*@ model
.model guard tether_guard @PARAMETERS@
Vph demodph 0 0
Vrst intrst 0 {vdd}
Nguard vdd 0 sense_pin fb_pin 0 c4 c3 c2 c1 c0 demodph intrst outp outn guard
@CONTROL@
.end
