.subckt strongarm VDD VSS INP INN COMP_CLK CAL_EN COMP_OUT
* CLOCK INPUT
XMC1 CLKB COMP_CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ; input inverter, 2x to drive the tail
XMC2 CLKB COMP_CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ; 2x for balanced edges
XMC3 CLKD CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum, delay so resets release after tail
XMC4 CLKD CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ; 2x for balanced edges
XMC5 CLKR CLKD VSS VSS sg13_lv_nmos w=1u l=0.13u ; 2x, drives four reset gates
XMC6 CLKR CLKD VDD VDD sg13_lv_pmos w=2u l=0.13u ; 2x for balanced edges
* TAIL
XMT TS CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ; weak tail keeps the pair near weak inversion, gain before latching
* INPUT PAIR
XM1 DI1 INP TS VDD sg13_lv_pmos w=48u l=0.5u ng=8 ; 24 um2 for 0.65 mV pair mismatch, wide for gm/Id
XM2 DI2 INN TS VDD sg13_lv_pmos w=48u l=0.5u ng=8 ; matched to XM1
* LATCH
XM3 OUT1 OUT2 DI1 VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; short for fast regeneration, wide for matching
XM4 OUT2 OUT1 DI2 VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; matched to XM3
XM5 OUT1 OUT2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; short for fast regeneration, half of XM3 width
XM6 OUT2 OUT1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; matched to XM5
* RESET
XR1 DI1 CLKR VSS VSS sg13_lv_nmos w=1u l=0.13u ; clears DI1 while COMP_CLK low, 1 um for matched release
XR2 DI2 CLKR VSS VSS sg13_lv_nmos w=1u l=0.13u ; clears DI2
XR3 OUT1 CLKR VSS VSS sg13_lv_nmos w=1u l=0.13u ; clears OUT1
XR4 OUT2 CLKR VSS VSS sg13_lv_nmos w=1u l=0.13u ; clears OUT2
* OUTPUT BUFFERS
XB1 O1B OUT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; equal load on both latch sides
XB2 O1B OUT1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; minimum inverter
XB3 O2B OUT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; equal load on both latch sides
XB4 O2B OUT2 VDD VDD sg13_lv_pmos w=1u l=0.13u ; minimum inverter
* SR LATCH
XS1 Q O2B VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand set side pull-up
XS2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand set side pull-up
XS3 Q O2B S1 VSS sg13_lv_nmos w=1u l=0.13u ; 2x for two-high stack, sets on INP above INN
XS4 S1 QB VSS VSS sg13_lv_nmos w=1u l=0.13u ; 2x for two-high stack
XS5 QB O1B VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand reset side pull-up
XS6 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ; nand reset side pull-up
XS7 QB O1B S2 VSS sg13_lv_nmos w=1u l=0.13u ; 2x for two-high stack, resets on INN above INP
XS8 S2 Q VSS VSS sg13_lv_nmos w=1u l=0.13u ; 2x for two-high stack
* LATCH RESET
* The SR latch is cleared while CAL_EN is low, so it never starts or idles in between.
XE1 ENB CAL_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; enable inverter
XE2 ENB CAL_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; enable inverter
XRQ Q ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ; overpowers XS2 to clear Q while idle
* OUTPUT DRIVER
XO1 COMP_OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives adc bridge and wire
XO2 COMP_OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u ; 2x for balanced edges
* WIRES
Xwires VSS TS DI1 DI2 OUT1 OUT2 CLKB CLKR strongarm_wires ; estimated route loads
.ends strongarm
.include wires/strongarm_wires.spice
