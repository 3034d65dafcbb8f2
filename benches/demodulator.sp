* demodulator bench: one reset and integration window, +50 uV and -50 uV in-phase tone
* 50 uV is a little under half an LSB at MON with the injector running (noise bench at tt: one LSB is 113 uV)
* MON: 0.1 V dc plus 12.5 MHz sine (peak at mid DEMOD_PH high) through 40 kohm
* timing: CAL_EN up at 20 ns, INT_RST high until 420 ns, integrate 420-580 ns, COMP_CLK and INT_RST at 580 ns
* step case: +50 uV with a 1 mV and a 3.5 mV dc step at 340 ns (5 ns rise), as a code change moves MON
* (the first trial's 80 ns of settling; cal_sar changes later codes with INT_RST's rise, 60 ns before the window)
* StrongARM as load; supply current of the +50 uV demodulator while integrating and before CAL_EN
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VSS vss 0 0
IREF vdd vbd 10u
XREF vbd vbd 0 0 sg13_lv_nmos w=2u l=1u
VEN en 0 pulse(0 {vdd} 19.975n 50p 50p 1u 2u)
VPH ph 0 pulse(0 {vdd} 19.975n 50p 50p 39.95n 80n)
VRST rst 0 pwl(0 {vdd} 419.975n {vdd} 420.025n 0 579.975n 0 580.025n {vdd})
VCK ck 0 pulse(0 {vdd} 579.975n 50p 50p 9.95n 1u)
VMP monsp 0 sin(0.1 50u 12.5meg 0 0 -90)
VMN monsn 0 sin(0.1 -50u 12.5meg 0 0 -90)
RMP monsp monp 40k
RMN monsn monn 40k
XDP vddp vss monp ph rst en vbd outp1 outn1 sign_demodulator
XDN vdd vss monn ph rst en vbd outp2 outn2 sign_demodulator
XCP vdd vss outp1 outn1 ck vdd cop strongarm
XCN vdd vss outp2 outn2 ck vdd con strongarm
CLP cop 0 5f
CLN con 0 5f
* STEP CASE
VMS monss 0 sin(0.1 50u 12.5meg 0 0 -90)
VSA monsa monss pwl(0 0 340n 0 345n 1m)
VSB monsb monss pwl(0 0 340n 0 345n 3.5m)
RMA monsa mona 40k
RMB monsb monb 40k
XDA vdd vss mona ph rst en vbd outp3 outn3 sign_demodulator
XDB vdd vss monb ph rst en vbd outp4 outn4 sign_demodulator
XCA vdd vss outp3 outn3 ck vdd coa strongarm
XCB vdd vss outp4 outn4 ck vdd cob strongarm
CLA coa 0 5f
CLB cob 0 5f
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 100p 600n
let vp1 = -1e99
let vn1 = -1e99
let vp2 = -1e99
let vn2 = -1e99
let vp3 = -1e99
let vn3 = -1e99
let vp4 = -1e99
let vn4 = -1e99
let dp = -1e99
let dn = -1e99
let res1 = -1e99
let res0 = -1e99
meas tran vp1 find v(outp1) at=579.9n
meas tran vn1 find v(outn1) at=579.9n
meas tran vp2 find v(outp2) at=579.9n
meas tran vn2 find v(outn2) at=579.9n
meas tran vp3 find v(outp3) at=579.9n
meas tran vn3 find v(outn3) at=579.9n
meas tran vp4 find v(outp4) at=579.9n
meas tran vn4 find v(outn4) at=579.9n
meas tran dp find v(cop) at=599n
meas tran dn find v(con) at=599n
let iddp = -i(vddp)
let qon = -1e99
let qoff = -1e99
meas tran qon integ iddp from=420n to=580n
meas tran qoff integ iddp from=2n to=18n
let inres1 = v(mona) - v(xda.ref)
let inres0 = v(monp) - v(xdp.ref)
meas tran res1 find inres1 at=420n
meas tran res0 find inres0 at=420n
if vp1 < -1e98 or vn1 < -1e98 or vp2 < -1e98 or vn2 < -1e98 or dp < -1e98 or dn < -1e98 or qon < -1e98 or qoff < -1e98 or vp3 < -1e98 or vn3 < -1e98 or vp4 < -1e98 or vn4 < -1e98 or res1 < -1e98 or res0 < -1e98
  echo "demodulator bench: measure failed"
  quit 1
end
let demod_pos_mv = 1e3*(vp1 - vn1)
let demod_neg_mv = 1e3*(vp2 - vn2)
let demod_cm_v = 0.25*(vp1 + vn1 + vp2 + vn2)
* the smaller output for half an LSB, and the static offset referred to MON
let demod_half_lsb_mv = min(demod_pos_mv, -demod_neg_mv)
let offset_signed_uv = 50*(demod_pos_mv + demod_neg_mv)/(demod_pos_mv - demod_neg_mv)
let offset_mon_uv = abs(offset_signed_uv)
* the step's change of the +50 uV output in uV of in-phase tone, and its part of MON - REF as the window opens
let step_error_uv = 100e3*(vp3 - vn3 - vp1 + vn1)/(demod_pos_mv - demod_neg_mv)
let step_error_3p5mv_uv = 100e3*(vp4 - vn4 - vp1 + vn1)/(demod_pos_mv - demod_neg_mv)
let ref_residual_uv = 1e6*(res1 - res0)
let idd_on_ua = 1e6*qon/160e-9
let idd_off_na = 1e9*qoff/16e-9
let vhalf = 0.5*v(vdd)[0]
let decisions_ok = 0
if dp > vhalf and dn < vhalf
  let decisions_ok = 1
end
echo "demod_pos_mv = $&demod_pos_mv"
echo "demod_neg_mv = $&demod_neg_mv"
echo "demod_cm_v = $&demod_cm_v"
echo "demod_half_lsb_mv = $&demod_half_lsb_mv"
echo "offset_mon_uv = $&offset_mon_uv"
echo "offset_signed_uv = $&offset_signed_uv"
echo "decisions_ok = $&decisions_ok"
echo "step_error_uv = $&step_error_uv"
echo "step_error_3p5mv_uv = $&step_error_3p5mv_uv"
echo "ref_residual_uv = $&ref_residual_uv"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
quit 0
.endc
.end
