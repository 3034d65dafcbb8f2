* demodulator bench: one reset and integration window, +50 uV and -50 uV in-phase tone
* 50 uV is a little under half an LSB at MON with the injector running (noise bench at tt: one LSB is 113 uV)
* MON: 0.1 V dc plus 12.5 MHz sine (peak at mid DEMOD_PH high) through 40 kohm
* timing: CAL_EN up at 20 ns, INT_RST high until 420 ns, integrate 420-580 ns, COMP_CLK and INT_RST at 580 ns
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
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 100p 600n
let vp1 = -1e99
let vn1 = -1e99
let vp2 = -1e99
let vn2 = -1e99
let dp = -1e99
let dn = -1e99
meas tran vp1 find v(outp1) at=579.9n
meas tran vn1 find v(outn1) at=579.9n
meas tran vp2 find v(outp2) at=579.9n
meas tran vn2 find v(outn2) at=579.9n
meas tran dp find v(cop) at=599n
meas tran dn find v(con) at=599n
let iddp = -i(vddp)
let qon = -1e99
let qoff = -1e99
meas tran qon integ iddp from=420n to=580n
meas tran qoff integ iddp from=2n to=18n
if vp1 < -1e98 or vn1 < -1e98 or vp2 < -1e98 or vn2 < -1e98 or dp < -1e98 or dn < -1e98 or qon < -1e98 or qoff < -1e98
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
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
quit 0
.endc
.end
