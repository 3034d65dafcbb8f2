.subckt cal_injector VDD VSS INJ INJ_PH CAL_EN VBI
* LOGIC INPUTS
XI1 PHB INJ_PH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; input inverter
XI2 PHB INJ_PH VDD VDD sg13_lv_pmos w=1u l=0.13u ; input inverter
XI3 ENB CAL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; input inverter
XI4 ENB CAL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; input inverter
XI5 EN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; enable, true polarity
XI6 EN ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ; enable, true polarity
* PHASE GATING
XG1 PH PHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3, phase stops while disabled or precharging
XG2 PH ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3, phase stops while disabled or precharging
XG7 PH PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3, phase stops while disabled or precharging
XG3 PG1 ENB VDD VDD sg13_lv_pmos w=3u l=0.13u ; 6x for three-high stack
XG8 PG2 PRE PG1 VDD sg13_lv_pmos w=3u l=0.13u ; 6x for three-high stack
XG4 PH PHB PG2 VDD sg13_lv_pmos w=3u l=0.13u ; 6x for three-high stack
XG5 PHX PH VSS VSS sg13_lv_nmos w=1u l=0.13u ; inverted phase, drives output switches
XG6 PHX PH VDD VDD sg13_lv_pmos w=2u l=0.13u ; inverted phase, drives output switches
* BIAS
XB1 VBL EN VBI VSS sg13_lv_nmos w=0.5u l=0.13u ; bias pass gate, carries no dc current
XB2 VBL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; grounds mirror gates when off
XB3 VBP VBL VSS VSS sg13_lv_nmos w=2u l=1u ; copies the 10 uA reference
XB4 VBP VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=2 ; low density pmos diode, 0.12 V saturation
XB5 VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; pmos bias off when disabled
XB6 VBN VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=2 ; 10 uA for the sink diode
XB7 VBN VBN VSS VSS sg13_lv_nmos w=6u l=1u ; low density nmos diode, 0.1 V saturation
* SOURCE
XP1 PD VBP VDD VDD sg13_lv_pmos w=16.8u l=1u ng=3 ; 14 uA, 1.4x diode, keeps SENSE under 10 mV at fast
XP2 X PHX PD VDD sg13_lv_pmos w=4u l=0.13u ; into INJ while INJ_PH high, 20 mV drop
XP3 VSS PH PD VDD sg13_lv_pmos w=4u l=0.13u ; dummy path while INJ_PH low
* SINK
XN1 ND VBN VSS VSS sg13_lv_nmos w=8.4u l=1u ng=2 ; 14 uA, 1.4x diode, matched to source
XN2 X PHX ND VSS sg13_lv_nmos w=2u l=0.13u ; out of INJ while INJ_PH low, 20 mV drop
XN3 VDD PH ND VSS sg13_lv_nmos w=2u l=0.13u ; dummy path while INJ_PH high
* MID LEVEL
XM1 VMID VMID VMN VSS sg13_lv_nmos w=0.5u l=1u ; self-biased inverter, vdd/2, 10 uA
XM2 VMID VMID VMP VDD sg13_lv_pmos w=1.5u l=1u ; self-biased inverter, vdd/2, 10 uA
XM3 VMN EN VSS VSS sg13_lv_nmos w=2u l=0.13u ; mid level off when disabled
XM4 VMP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ; mid level off when disabled
XM5 VMID VSS cap_cmim w=18u l=18u ; 0.5 pF mid level hold
XM6 VMID VMID VMN2 VSS sg13_lv_nmos w=4u l=1u ; 4x booster inverter during precharge, 100 uA
XM7 VMID VMID VMP2 VDD sg13_lv_pmos w=12u l=1u ng=2 ; 4x booster inverter during precharge
XM8 VMN2 PRE VSS VSS sg13_lv_nmos w=4u l=0.13u ; booster on only while precharging
XM9 VMP2 PREB VDD VDD sg13_lv_pmos w=8u l=0.13u ; booster on only while precharging
* DC PATH
XD1 X VMID VSS rhigh w=0.5u l=68u ; 200k, keeps 90% of the tone in INJ, mean mismatch to 40 mV
* PRECHARGE
XQ1 CK PHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, counter clock, stops while disabled
XQ2 CK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, counter clock, stops while disabled
XQ3 PC1 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XQ4 CK PHB PC1 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XT11 TA1 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 1
XT12 TB1 CK TA1 VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 1
XT13 TB1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; tspc stage 1
XT14 TC1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 2 precharge
XT15 TC1 TB1 TD1 VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 2
XT16 TD1 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 2
XT17 TQB1 TC1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 3
XT18 TQB1 CK TE1 VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 3
XT19 TE1 TC1 VSS VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 3
XT110 TQB1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; clears the count while disabled
XT111 Q1 TQB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; output inverter
XT112 Q1 TQB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; output inverter
XT21 TA2 Q1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 1
XT22 TB2 CK TA2 VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 1
XT23 TB2 Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; tspc stage 1
XT24 TC2 CK VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 2 precharge
XT25 TC2 TB2 TD2 VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 2
XT26 TD2 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 2
XT27 TQB2 TC2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 3
XT28 TQB2 CK TE2 VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 3
XT29 TE2 TC2 VSS VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 3
XT210 TQB2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; clears the count while disabled
XT211 Q2 TQB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; output inverter
XT212 Q2 TQB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; output inverter
XT31 TA3 Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 1
XT32 TB3 CK TA3 VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 1
XT33 TB3 Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; tspc stage 1
XT34 TC3 CK VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 2 precharge
XT35 TC3 TB3 TD3 VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 2
XT36 TD3 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 2
XT37 TQB3 TC3 VDD VDD sg13_lv_pmos w=1u l=0.13u ; tspc stage 3
XT38 TQB3 CK TE3 VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 3
XT39 TE3 TC3 VSS VSS sg13_lv_nmos w=1u l=0.13u ; tspc stage 3
XT310 TQB3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; clears the count while disabled
XT311 Q3 TQB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; output inverter
XT312 Q3 TQB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ; output inverter
XQ5 PRE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, high for three tone edges after enable
XQ6 PRE Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, high for three tone edges after enable
XQ7 PQ1 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XQ8 PRE Q3 PQ1 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XQ9 PREB PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pmos gate of precharge switch
XQ10 PREB PRE VDD VDD sg13_lv_pmos w=1u l=0.13u ; pmos gate of precharge switch
XQ11 X PRE VMID VSS sg13_lv_nmos w=4u l=0.13u ; precharges cap node to mid level, 1 kohm
XQ12 X PREB VMID VDD sg13_lv_pmos w=8u l=0.13u ; pmos half of precharge switch
* COUPLING
XC1 X INJ cap_cmim w=51.6u l=51.6u ; 4 pF, 3.2 k at 12.5 MHz, 80 ns settling into 20k, bottom plate on the tap
* HOLD
XH1 X ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ; holds cap node low while disabled
* IDLE LEVELS
* The source node and the mid-level inverter's PMOS side go to VSS, not VDD, because
* VMID sits at VSS through XD1 while disabled and a high VMP would draw current there.
XOPD PD ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down, off while injecting
XOMP VMP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
XOMP2 VMP2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
XOMN VMN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
XOMN2 VMN2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
* While disabled (PHB and ENB high, CK low) the stack nodes of the gated gates have both
* their devices off, and the counter's stage-2 nodes hang a threshold below VDD from their
* NMOS with its pull-down off, so each gets a tie of its own.
XOPG PG1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down, PG2 follows through XG8
XOPC PC1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
XOD1 TD1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; idle pull-up, TC1 is high while CK is low
XOD2 TD2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; idle pull-up, TC2 is high while CK is low
XOD3 TD3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; idle pull-up, TC3 is high while CK is low
* WIRES
Xwires VSS X PD ND VBP VBN VMID PHX PH cal_injector_wires ; estimated route loads
.ends cal_injector
.include wires/cal_injector_wires.spice
