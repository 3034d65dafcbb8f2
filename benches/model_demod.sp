* tether-guard model bench, demodulator window
* SESSIONS
* model.py fills in the words between at signs and runs the common part with the section
* "*@ transistors" (two demodulators, each loaded by its StrongARM) and with the section
* "*@ model" (two Verilog-A models with the fitted parameters)
* MON: 0.1 V dc plus +@AMPLITUDE_UV@ uV and -@AMPLITUDE_UV@ uV of 12.5 MHz in phase with DEMOD_PH, through 40 kohm
* timing: CAL_EN up at 20 ns, INT_RST high until 420 ns, integrate 420-580 ns, COMP_CLK at 580 ns
@PREAMBLE@
.include "@HEADER@"
Vdd vdd 0 {vdd}
Ven en 0 pulse(0 {vdd} 19.975n 50p 50p 1u 2u)
Vph ph 0 pulse(0 {vdd} 19.975n 50p 50p 39.95n 80n)
Vrst rst 0 pwl(0 {vdd} 419.975n {vdd} 420.025n 0 579.975n 0 580.025n {vdd})
Vck ck 0 pulse(0 {vdd} 579.975n 50p 50p 9.95n 1u)
Vmp monsp 0 sin(0.1 @AMPLITUDE_UV@u 12.5meg 0 0 -90)
Vmn monsn 0 sin(0.1 -@AMPLITUDE_UV@u 12.5meg 0 0 -90)
Rmp monsp monp 40k
Rmn monsn monn 40k

*@ transistors
.include "@NETLIST@"
Iref vdd vbd 10u
Xref vbd vbd 0 0 sg13_lv_nmos w=2u l=1u
Xdp vdd 0 monp ph rst en vbd outp1 outn1 sign_demodulator
Xdn vdd 0 monn ph rst en vbd outp2 outn2 sign_demodulator
Xcp vdd 0 outp1 outn1 ck vdd cop strongarm
Xcn vdd 0 outp2 outn2 ck vdd con strongarm
Clp cop 0 5f
Cln con 0 5f
@CONTROL@
.end

*@ model
.model guard tether_guard @PARAMETERS@
Ndp vdd 0 sense1 fb1 monp 0 0 0 0 0 ph rst outp1 outn1 guard
Ndn vdd 0 sense2 fb2 monn 0 0 0 0 0 ph rst outp2 outn2 guard
@CONTROL@
.end
