* tether_guard: analog top of the guard macro
.subckt tether_guard VDD VSS IREF SENSE FB MON INJ CODE4 CODE3 CODE2 CODE1 CODE0
+ INJ_PH DEMOD_PH INT_RST COMP_CLK CAL_EN COMP_OUT
Xbias VDD VSS IREF CAL_EN VB1 VBP VMR VBD VBI bias_tree
Xcore VDD VSS SENSE FB VB1 VBP VMR CODE4 CODE3 CODE2 CODE1 CODE0 guard_core
Xinj VDD VSS INJ INJ_PH CAL_EN VBI cal_injector
Xdemod VDD VSS MON DEMOD_PH INT_RST CAL_EN VBD OUTP OUTN sign_demodulator
Xcomp VDD VSS OUTP OUTN COMP_CLK CAL_EN COMP_OUT strongarm
.ends tether_guard
