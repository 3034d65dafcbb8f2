.subckt sign_demodulator VDD VSS MON DEMOD_PH INT_RST CAL_EN VBD OUTP OUTN
* LOGIC INPUTS
XI1 PHB DEMOD_PH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; input inverter
XI2 PHB DEMOD_PH VDD VDD sg13_lv_pmos w=1u l=0.13u ; input inverter
XI3 RSTB INT_RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; input inverter
XI4 RSTB INT_RST VDD VDD sg13_lv_pmos w=1u l=0.13u ; input inverter
XI5 ENB CAL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; input inverter
XI6 ENB CAL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; input inverter
XI7 EN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; enable, true polarity
XI8 EN ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ; enable, true polarity
XI9 RST RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, reset stops while disabled
XI10 RST ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, reset stops while disabled
XI11 RP1 ENB VDD VDD sg13_lv_pmos w=3u l=0.13u ; 6x, two-high stack drives auto-zero switches
XI12 RST RSTB RP1 VDD sg13_lv_pmos w=3u l=0.13u ; 6x, two-high stack drives auto-zero switches
XI13 RSTN RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; gated reset, inverted
XI14 RSTN RST VDD VDD sg13_lv_pmos w=1u l=0.13u ; gated reset, inverted
* PHASE PATH DELAY
XD1 PHD PHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, phase lags reset edge, stops while disabled
XD7 PHD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, phase lags reset edge, stops while disabled
XD8 PP1 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XD2 PHD PHB PP1 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XD3 PHDB PHD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; phase lags reset edge
XD4 PHDB PHD VDD VDD sg13_lv_pmos w=1u l=0.13u ; phase lags reset edge
XD5 PHDD PHDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; phase lags reset edge
XD6 PHDD PHDB VDD VDD sg13_lv_pmos w=1u l=0.13u ; phase lags reset edge
* NON-OVERLAP
XN1 NA PHDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3 for phase A
XN2 NA RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3 for phase A
XN3 NA PHBF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3 for phase A
XN4 NA1 PHDB VDD VDD sg13_lv_pmos w=2u l=0.13u ; 4x for three-high stack
XN5 NA2 RST NA1 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for three-high stack
XN6 NA PHBF NA2 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for three-high stack
XN7 NB PHDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3 for phase B
XN8 NB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3 for phase B
XN9 NB PHAF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor3 for phase B
XN10 NB1 PHDD VDD VDD sg13_lv_pmos w=2u l=0.13u ; 4x for three-high stack
XN11 NB2 RST NB1 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for three-high stack
XN12 NB PHAF NB2 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for three-high stack
XN13 NAB NA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; phase A buffer
XN14 NAB NA VDD VDD sg13_lv_pmos w=1u l=0.13u ; phase A buffer
XN15 PHAF NAB VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives four switch gates
XN16 PHAF NAB VDD VDD sg13_lv_pmos w=2u l=0.13u ; drives four switch gates
XN17 NBB NB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; phase B buffer
XN18 NBB NB VDD VDD sg13_lv_pmos w=1u l=0.13u ; phase B buffer
XN19 PHBF NBB VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives four switch gates
XN20 PHBF NBB VDD VDD sg13_lv_pmos w=2u l=0.13u ; drives four switch gates
* OUTPUT RESET DELAY
XT1 RDL RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives delay resistor
XT2 RDL RST VDD VDD sg13_lv_pmos w=1u l=0.13u ; drives delay resistor
XT3 RDL RDR VSS rhigh w=0.5u l=60u ; 180k with 0.2 pF, 25 ns output hold
XT4 RDR VSS cap_cmim w=11.5u l=11.5u ; 0.2 pF delay capacitor
XT5 RDLB RDR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; squares the slow edge
XT6 RDLB RDR VDD VDD sg13_lv_pmos w=1u l=0.13u ; squares the slow edge
XT7 RDD RDLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; delayed reset, inverted
XT8 RDD RDLB VDD VDD sg13_lv_pmos w=1u l=0.13u ; delayed reset, inverted
XT9 RSTO RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, late rise early fall
XT10 RSTO RDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, late rise early fall
XT11 RO1 RSTN VDD VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XT12 RSTO RDD RO1 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
* BIAS
XB1 VBL EN VBD VSS sg13_lv_nmos w=0.5u l=0.13u ; bias pass gate, carries no dc current
XB3 VBL ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; grounds mirror gates when off
XB4 VBP VBL VSS VSS sg13_lv_nmos w=2u l=1u ; copies the 10 uA reference
XB5 VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u ; pmos diode, 10 uA
XB6 VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; pmos bias off when disabled
XB7 TS VBP VDD VDD sg13_lv_pmos w=32u l=1u ng=8 ; tail, 8x diode for 80 uA
XB8 VBN VBP VDD VDD sg13_lv_pmos w=4u l=1u ; 10 uA for the sink diode
XB9 VBN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ; low density diode, 0.1 V sink saturation
XB10 VCP VBL VSS VSS sg13_lv_nmos w=2u l=1u ; 10 uA for the cascode bias
XB11 VCP VCP VDD VDD sg13_lv_pmos w=1u l=1u ; high density diode, vdd-0.8 V
XB12 DR VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=2 ; quarter-size sink replica
XB16 DR VBP VDD VDD sg13_lv_pmos w=3.6u l=1u ; quarter of one pair half less replica error
XB17 RCM VCNR DR VSS sg13_lv_nmos w=2u l=0.5u ; quarter-size cascode replica
XB18 VCNR DR VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; replica booster, same D level
XB19 VCNR VBP VDD VDD sg13_lv_pmos w=1.6u l=1u ; 4 uA replica booster load
XB20 VCNR ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; replica cascode off when disabled
XB15 RCM VCP XR VDD sg13_lv_pmos w=2u l=0.5u ; quarter-size load cascode replica
XB13 XR RCM VDD VDD sg13_lv_pmos w=1u l=0.5u ; quarter-size trim, diode as in auto-zero
XB21 XR VBP VDD VDD sg13_lv_pmos w=1.2u l=1u ; quarter-size main load
XB14 RCM VSS cap_cmim w=18u l=18u ; 0.5 pF reset level hold
* REF FILTER
XF1 MON REF VSS rhigh w=0.5u l=67.5u ; 200k, with the pair's gate 80 ns at slow, so REF has settled by the first window
XF2 REF VSS cap_cmim w=11.8u l=11.8u ; 0.21 pF, keeps R C^2 and so about the same noise on REF at the tone
XF3 MON BYPS REF VSS sg13_lv_nmos w=0.15u l=0.13u ; REF tied to MON while the pair starts, minimum size
XF4 ENB ENBD VSS rhigh w=0.5u l=135u ; 400k with 0.3 pF, release 0.1 us after enable
XF5 ENBD VSS cap_cmim w=14u l=14u ; 0.3 pF release delay
XF6 BYPB ENBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; squares the slow edge
XF7 BYPB ENBD VDD VDD sg13_lv_pmos w=1u l=0.13u ; squares the slow edge
XF8 BYP BYPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, bypass only while enable is young
XF15 BYP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; nor2, bypass only while enable is young
XF16 BP1 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XF9 BYP BYPB BP1 VDD sg13_lv_pmos w=2u l=0.13u ; 4x for two-high stack
XF17 BYPN BYP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; complement for the dummy edge
XF18 BYPN BYP VDD VDD sg13_lv_pmos w=1u l=0.13u ; complement for the dummy edge
XF10 BYP BYPS VSS rhigh w=0.5u l=34u ; 100k with 0.1 pF, 10 ns gate edge, charge returns to MON
XF11 BYPS VSS cap_cmim w=8u l=8u ; 0.1 pF gate edge capacitor
XF12 REF BYPSB MON VDD sg13_lv_pmos w=0.3u l=0.13u ; never conducts at MON level, cancels gate feedthrough
XF13 BYPN BYPSB VSS rhigh w=0.5u l=34u ; 100k with 0.1 pF, mirror edge for XF12
XF14 BYPSB VSS cap_cmim w=8u l=8u ; 0.1 pF gate edge capacitor
* INPUT PAIR
XM1 D1 MON TS VDD sg13_lv_pmos w=64u l=0.35u ng=8 ; weak inversion, 40 uA, gm 0.75 mS
XM2 D2 REF TS VDD sg13_lv_pmos w=64u l=0.35u ng=8 ; matched to XM1
* SINKS
XS1 D1 VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=8 ; 60 uA, pair plus fold current
XS2 D2 VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=8 ; matched to XS1
* CASCODES
XQ1 E1 VCN1 D1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; 20 uA fold, low drain cap
XQ2 E2 VCN2 D2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 ; matched to XQ1
XA1 VCN1 D1 VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; booster, holds D1 at one low vgs
XA2 VCN2 D2 VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ; booster, holds D2 at one low vgs
XA3 VCN1 VBP VDD VDD sg13_lv_pmos w=1.6u l=1u ; 4 uA booster load, fast booster keeps E capacitance low
XA4 VCN2 VBP VDD VDD sg13_lv_pmos w=1.6u l=1u ; matched to XA3
XA5 VCN1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; cascode off when disabled
XA6 VCN2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; cascode off when disabled
XP1 E1 VCP X1 VDD sg13_lv_pmos w=8u l=0.5u ng=2 ; load cascode
XP2 E2 VCP X2 VDD sg13_lv_pmos w=8u l=0.5u ng=2 ; matched to XP1
* LOADS
XL1 X1 VBP VDD VDD sg13_lv_pmos w=4.8u l=1u ; main load, 12 uA fixed
XL7 X1 GL1 VDD VDD sg13_lv_pmos w=4u l=0.5u ; trim load, 8 uA, small gate area and gm against hold leakage
XL2 X2 VBP VDD VDD sg13_lv_pmos w=4.8u l=1u ; matched to XL1
XL8 X2 GL2 VDD VDD sg13_lv_pmos w=4u l=0.5u ; matched to XL7
XL3 GL1 VDD cap_cmim w=18u l=18u ; 0.5 pF auto-zero hold, 0.1 mV injection
XL4 GL2 VDD cap_cmim w=18u l=18u ; 0.5 pF auto-zero hold, 0.1 mV injection
XL5 GL1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; load off when disabled
XL6 GL2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; load off when disabled
* AUTO-ZERO
XZ1 E1 RST GL1 VSS sg13_lv_nmos w=0.5u l=0.13u ; load 1 diode during reset
XZ2 E2 RST GL2 VSS sg13_lv_nmos w=0.5u l=0.13u ; load 2 diode during reset
XZ3 E1 RSTN GL1 VDD sg13_lv_pmos w=0.5u l=0.13u ; pmos half, conducts at high E, cancels injection
XZ4 E2 RSTN GL2 VDD sg13_lv_pmos w=0.5u l=0.13u ; pmos half, conducts at high E, cancels injection
* COMMUTATOR
XC1 E1 PHAF OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ; demod phase high, MON side to OUTN
XC2 E2 PHAF OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ; demod phase high, REF side to OUTP
XC3 E1 PHBF OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ; demod phase low, MON side to OUTP
XC4 E2 PHBF OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ; demod phase low, REF side to OUTN
XC5 E1 NAB OUTN VDD sg13_lv_pmos w=1u l=0.13u ; pmos half of XC1
XC6 E2 NAB OUTP VDD sg13_lv_pmos w=1u l=0.13u ; pmos half of XC2
XC7 E1 NBB OUTP VDD sg13_lv_pmos w=1u l=0.13u ; pmos half of XC3
XC8 E2 NBB OUTN VDD sg13_lv_pmos w=1u l=0.13u ; pmos half of XC4
* OUTPUT RESET
XR1 OUTP RSTO RCM VSS sg13_lv_nmos w=1u l=0.13u ; resets OUTP to replica level
XR2 OUTN RSTO RCM VSS sg13_lv_nmos w=1u l=0.13u ; resets OUTN to replica level
XR3 OUTP RSTO OUTN VSS sg13_lv_nmos w=1u l=0.13u ; equalizes the outputs
XR4 OUTP RSTOB RCM VDD sg13_lv_pmos w=1u l=0.13u ; pmos half of XR1
XR5 OUTN RSTOB RCM VDD sg13_lv_pmos w=1u l=0.13u ; pmos half of XR2
XR6 OUTP RSTOB OUTN VDD sg13_lv_pmos w=1u l=0.13u ; pmos half of XR3
XR7 RSTOB RSTO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pmos reset gate
XR8 RSTOB RSTO VDD VDD sg13_lv_pmos w=1u l=0.13u ; pmos reset gate
* INTEGRATION CAPS
XK1 OUTP VSS cap_cmim w=6u l=6u ; 55 fF, sets gain with comparator load
XK2 OUTN VSS cap_cmim w=6u l=6u ; 55 fF, matched
* WIRES
* IDLE LEVELS
* Held at a rail while CAL_EN is low, so no node of the idle block is left to leakage.
* The PMOS side is held high and the rest low, so no idle path carries current.
XOP OUTP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down, off while calibrating
XON OUTN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
XOR RCM ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
XOT TS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down, pair off with its gates near MON
XOD1 D1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
XOD2 D2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; idle pull-down
XOX1 X1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; idle pull-up of the load node
XOX2 X2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; idle pull-up of the load node
Xwires VSS D1 D2 E1 E2 OUTP OUTN TS REF PHAF PHBF sign_demodulator_wires ; estimated route loads
.ends sign_demodulator
.include wires/sign_demodulator_wires.spice
