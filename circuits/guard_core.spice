* guard_core: sense stage, inverting mirror with the code array, amplitude controller, ring driver
.subckt guard_core VDD VSS SENSE FB VB1 VBP VMR CODE4 CODE3 CODE2 CODE1 CODE0

* SENSE STAGE
XM1 P VB1 SENSE VSS sg13_lv_nmos w=14u l=0.13u ng=7     ; gm/Id near 20 at 40 uA, gm1 R_SS above 2
XM2 P VBP VDD VDD sg13_lv_pmos w=15u l=0.5u ng=5        ; 120 uA, 15 bias units, long for output resistance
XM3 P P VSS VSS sg13_lv_nmos w=6u l=0.13u ng=10         ; takes the 70 uA M1 leaves, dense to keep the P pole near 2 GHz

* INVERTING MIRROR
XM4 X P VSS VSS sg13_lv_nmos w=7.8u l=0.13u ng=13       ; fixed share of the gain, k0 = 1.3 puts the null near mid-code

* CODE ARRAY
* Each unit is its own instance so that it mismatches on its own. Unselected gates sit on
* PD, a replica of P's DC level, so every unit carries its DC current at every code.
XM7_0_0 X G0 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit, k_u = 0.045
XM7_1_0 X G1 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_1_1 X G1 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_2_0 X G2 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_2_1 X G2 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_2_2 X G2 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_2_3 X G2 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_3_0 X G3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_3_1 X G3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_3_2 X G3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_3_3 X G3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_3_4 X G3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_3_5 X G3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_3_6 X G3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_3_7 X G3 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_0 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_1 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_2 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_3 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_4 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_5 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_6 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_7 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_8 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_9 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1  ; unit
XM7_4_10 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1 ; unit
XM7_4_11 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1 ; unit
XM7_4_12 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1 ; unit
XM7_4_13 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1 ; unit
XM7_4_14 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1 ; unit
XM7_4_15 X G4 VSS VSS sg13_lv_nmos w=0.27u l=0.13u ng=1 ; unit

* GATE SWITCHES
XSP0 P CT0 G0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1      ; one unit gate, RC far above the band
XSD0 PD CB0 G0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1     ; same
XSP1 P CT1 G1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1      ; width scales with the unit count
XSD1 PD CB1 G1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1     ; same
XSP2 P CT2 G2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1      ; same
XSD2 PD CB2 G2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1     ; same
XSP3 P CT3 G3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2      ; same
XSD3 PD CB3 G3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=2     ; same
XSP4 P CT4 G4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=4      ; same
XSD4 PD CB4 G4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=4     ; same

* CODE RECEIVERS
XIN0 CB0 CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter, static input
XIP0 CB0 CODE0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the NMOS
XON0 CT0 CB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; second stage restores polarity
XOP0 CT0 CB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; same
XIN1 CB1 CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
XIP1 CB1 CODE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the NMOS
XON1 CT1 CB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; second stage
XOP1 CT1 CB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; same
XIN2 CB2 CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
XIP2 CB2 CODE2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the NMOS
XON2 CT2 CB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; second stage
XOP2 CT2 CB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; same
XIN3 CB3 CODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
XIP3 CB3 CODE3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the NMOS
XON3 CT3 CB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; second stage
XOP3 CT3 CB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; same
XIN4 CB4 CODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
XIP4 CB4 CODE4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; twice the NMOS
XON4 CT4 CB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; second stage
XOP4 CT4 CB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; same

* P REPLICA
XMD PD PD VSS VSS sg13_lv_nmos w=1.33u l=0.13u ng=2     ; M3's density at 16 uA, PD within 1 mV of P at tt
XMDP PD VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1       ; 2 bias units, 16 uA

* AMPLITUDE CONTROLLER
XMPX X VBP VDD VDD sg13_lv_pmos w=20.5u l=0.5u ng=11    ; carries most of X's DC so gm56 stays low
XM6 X X VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1        ; diode load, small so the load steps up above the zero
XM5 X G5 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2         ; diode load below the MR zero only
XMR X VMR G5 VDD sg13_lv_pmos w=1u l=0.7u ng=1          ; triode, with M5's gate puts the zero near the P pole

* RING DRIVER
XMF VDD X FB VSS sg13_lv_nmos w=16u l=0.13u ng=8        ; follower, about 500 ohm at FB
XRS FB VSS VSS rppd w=2u l=11u                          ; follower's DC load, 1.5 kohm

.ends guard_core
