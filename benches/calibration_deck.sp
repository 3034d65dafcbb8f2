* tether-guard calibration bench
* SESSIONS
* calibration.py fills in the words between at signs, and runs the common part with
* the section "*@ sweep", then with the section "*@ transient"
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/circuits/tether_guard.spice"
.include "@ROOT@/benches/substrate.spice"

* SUPPLY
* op and ac take the dc value, the transient the ramp
Vsup vsup 0 dc {vdd} pwl(0 0 100n {vdd})
Rsup vsup vdd 1
Iref vdd iref dc 10u
Rref vdd iref 1meg

* MACRO
Xtg vdd 0 iref sense_pin fb mon inj code4_pin code3_pin code2_pin code1_pin code0_pin
+ inj_ph_pin demod_ph_pin int_rst_pin comp_clk_pin cal_en_pin comp_out tether_guard

* SUBSTRATE
* Vsense reads M1's current; device names change in the extracted core.
Vsense sense_pin sense 0
Xsub agg sense fb mon inj vict 0 substrate
Rvict vict 0 50
* baseline: grounded rings
Xbase agg2 0 0 mon2 inj2 vict2 0 substrate
Rvict2 vict2 0 50

* AGGRESSOR
* three tones in series from t_tone; the ac drive sits on the first
Vtone1 agg_src tone12 dc 0 ac 1 sin(0 @AMPLITUDE@ @F1@ @T_TONE@)
Vtone2 tone12 tone23 dc 0 sin(0 @AMPLITUDE@ @F2@ @T_TONE@)
Vtone3 tone23 0 dc 0 sin(0 @AMPLITUDE@ @F3@ @T_TONE@)
Ragg agg_src agg 50
Ragg2 agg_src agg2 50

* INJECTION TEST SOURCE
* ac only, into INJ
Iinj 0 inj dc 0 ac 0

*@ sweep
* STATIC LOGIC LEVELS
Vset4 code4_pin 0 dc 0
Vset3 code3_pin 0 dc 0
Vset2 code2_pin 0 dc 0
Vset1 code1_pin 0 dc 0
Vset0 code0_pin 0 dc 0
Vsetinj inj_ph_pin 0 dc 0
Vsetdem demod_ph_pin 0 dc 0
Vsetrst int_rst_pin 0 dc {vdd}
Vsetclk comp_clk_pin 0 dc 0
Vsetcal cal_en_pin 0 dc 0

.control
set num_threads=1
set numdgt=10
@FINGERPRINT@
@SWEEPS@
echo "SWEEPS DONE"
quit 0
.endc

*@ transient
* CLOCK AND RESET
Vclk clk_src 0 pulse(0 {vdd} @T_CLK0@ 50p 50p @T_HIGH@ @T_CLK@)
Rclk clk_src clk_a 50
Vrst rst_a 0 pwl(0 0 @T_RST@ 0 @T_RST_END@ {vdd})

* CALIBRATION LOGIC
aadc [comp_out rst_a clk_a] [cmp_d rst_d clk_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
acal [cmp_d rst_d clk_d]
+ [done_d cal_en_d comp_clk_d int_rst_d demod_ph_d inj_ph_d code4_d code3_d code2_d code1_d code0_d]
+ cal_sar_model
.model cal_sar_model d_cosim(simulation="ivlng" delay=50p
+ sim_args=["./cal_sar_cosim.vvp"])
adac [done_d cal_en_d comp_clk_d int_rst_d demod_ph_d inj_ph_d code4_d code3_d code2_d code1_d code0_d]
+ [done cal_en comp_clk int_rst demod_ph inj_ph code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* FINGERPRINT LEVELS
* zero in the transient, where the bridges drive the pins; set by alter for the op after it
Vset4 code4_pin code4 dc 0 pwl(0 0 1 0)
Vset3 code3_pin code3 dc 0 pwl(0 0 1 0)
Vset2 code2_pin code2 dc 0 pwl(0 0 1 0)
Vset1 code1_pin code1 dc 0 pwl(0 0 1 0)
Vset0 code0_pin code0 dc 0 pwl(0 0 1 0)
Vsetinj inj_ph_pin inj_ph dc 0 pwl(0 0 1 0)
Vsetdem demod_ph_pin demod_ph dc 0 pwl(0 0 1 0)
Vsetrst int_rst_pin int_rst dc {vdd} pwl(0 0 1 0)
Vsetclk comp_clk_pin comp_clk dc 0 pwl(0 0 1 0)
Vsetcal cal_en_pin cal_en dc 0 pwl(0 0 1 0)

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(vict) v(vict2) v(vdd) v(rst_a) v(done) v(cal_en) v(int_rst) v(comp_clk) v(inj_ph) v(demod_ph)
save v(code4) v(code3) v(code2) v(code1) v(code0) v(comp_out) v(mon) v(xtg.outp) v(xtg.outn)
save i(vsense)
tran @T_STEP@ @T_STOP@ 0 @T_STEP@
let i_m1 = i(vsense)
wrdata tran.txt v(vict) v(vict2) v(vdd) v(rst_a) v(done) v(cal_en) v(int_rst) v(comp_clk) v(inj_ph) v(demod_ph) v(code4) v(code3) v(code2) v(code1) v(code0) v(comp_out) v(mon) v(xtg.outp) v(xtg.outn) i_m1
echo "TRANSIENT DONE"
* the co-simulation serves one analysis; its bridges hold 0 from here on
delete all
@FINGERPRINT@
echo "FINGERPRINT DONE"
quit 0
.endc
*@ end
