decision noise bench
.include $ROOT/circuits/tether_guard.spice
.include $ROOT/benches/substrate.spice

* SUPPLY AND REFERENCE
.param code=16 cal_op=1
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg

.include $ROOT/benches/code.spice

* CALIBRATION LOGIC
* CAL_EN high from 20 ns in the transient (cal_op = 0) and high in op, ac and noise (cal_op = 1);
* INT_RST held high, tone and demodulator phase together from 20 ns
Vcal calen 0 pwl(0 {cal_op*vdd} 19.975n {cal_op*vdd} 20.025n {vdd})
Vrst intrst 0 {vdd}
Vclk compclk 0 0
Vph ph_src 0 pulse(0 {vdd} 19.975n 50p 50p 39.95n 80n)
Rph ph_src ph 50

* GUARDED SUBSTRATE
* Vmon refers every noise source to the monitor tap; AGG's and VICT's loads as in the isolation bench
Xdut vdd 0 iref sense fb mon_pin inj c4 c3 c2 c1 c0 ph ph intrst compclk calen compout tether_guard
Xsub agg sense fb mon inj vict 0 substrate
Vmon mon mon_pin dc 0 ac 0
Ragg agg 0 50
Rvict vict 0 50
Iinj 0 inj dc 0 ac 1u

.control
set num_threads=1
* scalars kept across analyses live in the constant plot, created before the first analysis
let re_mon = vector(32)
let demod = vector(2)
let sense_tone = vector(2)
let below = -1
let above = 0
let null_code = 0
let null_inside = 1
let lsb_signal_uv = 0
let sense_tone_mv = 0
let j = 0
let k = 0
let c = 0
let decision_noise_uv = 0
let input_density_nv = 0
let mon_noise_uv = 0
let mon_density_nv = 0
let snr_lsb = 0

* NULL AT THE MONITOR
* ac current into INJ, no tone; the sign change of Re V(MON) brackets the null
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  ac lin 1 12.5e6 12.5e6
  let re_mon[$c] = real(v(mon))
end
let k[0] = 0
while k < 31
  if re_mon[k]*re_mon[k+1] <= 0
    if below < 0
      let below[0] = k
    end
  end
  let k[0] = k + 1
end
* without a sign change the null lies beyond the end code of least magnitude, and the two
* codes at that end stand in, so that the figures are still printed
if below < 0
  let null_inside[0] = 0
  let below[0] = 0
  if abs(re_mon[31]) < abs(re_mon[0])
    let below[0] = 30
  end
end
let above[0] = below + 1
let null_code[0] = below
if abs(re_mon[above]) < abs(re_mon[below])
  let null_code[0] = above
end

* ONE LSB OF IN-PHASE TONE
* The demodulator's weight is +1 while the tone phase is high and -1 while it is low; a
* tone of peak a in phase gives 2a/pi over whole periods, so the mean is scaled by pi/2.
* Four periods from 480 ns, after the injector's precharge and its coupling have settled.
let j[0] = 0
while j < 2
  let c[0] = below + j
  alterparam code = $&c
  alterparam cal_op = 0
  reset
  tran 50p 800n 0 50p
  let qm = -1e99
  let qs = -1e99
  let qc = -1e99
  let w = 2*(v(ph) gt 0.5*v(vdd)) - 1
  let wm = w*v(mon)
  let ws = sin(2*pi*12.5e6*(time - 20e-9))*v(sense)
  let wc = cos(2*pi*12.5e6*(time - 20e-9))*v(sense)
  meas tran qm integ wm from=480n to=800n
  meas tran qs integ ws from=480n to=800n
  meas tran qc integ wc from=480n to=800n
  if qm < -1e98 or qs < -1e98 or qc < -1e98
    echo "noise bench: tone measure failed"
    quit 1
  end
  let demod[j] = pi/2*qm/320e-9
  let sense_tone[j] = 2*sqrt(qs*qs + qc*qc)/320e-9
  let j[0] = j + 1
end
let lsb_signal_uv[0] = 1e6*abs(demod[1] - demod[0])
let sense_tone_mv[0] = 1e3*vecmax(sense_tone)

* DECISION NOISE
* An estimate from .noise. The network's resistors and the kit's rppd and rhigh make
* thermal noise here (each read 4kTR alone). The demodulator is held in reset, where its
* loads are diodes, and its noise currents meet the pair's signal current at E1 and E2 as
* they do while integrating.
* Window to bandwidth: a window of T = 160 ns (8 cycles) weighted +1 and -1 on the tone phase
* has odd harmonics 4/(pi (2k+1)) at (2k+1) 12.5 MHz, and a density S there counts over
* 1/T = 6.25 MHz, so that referred to an in-phase tone at MON the variance is the sum over k
* of S((2k+1) 12.5 MHz) / ((2k+1)^2 T). k = 0 to 7 are simulated and the rest of the series
* (2.5 %) is taken at the 187.5 MHz density.
alterparam code = $&null_code
alterparam cal_op = 1
reset
op
noise v(xdut.xdemod.e1,xdut.xdemod.e2) vmon lin 8 12.5e6 187.5e6
setplot previous
let s_out = onoise_spectrum^2
let s_dec = inoise_spectrum^2
let weight = 1/(2*vector(8) + 1)^2
let tail = pi^2/8 - length(weight)*mean(weight)
let var_out = length(weight)*mean(s_out*weight) + tail*s_out[7]
let decision_noise_uv[0] = 1e6*sqrt(var_out*s_dec[0]/s_out[0]/160e-9)
let input_density_nv[0] = 1e9*sqrt(s_dec[0])
noise v(mon) vmon lin 8 12.5e6 187.5e6
setplot previous
let s_tap = onoise_spectrum^2
let weight = 1/(2*vector(8) + 1)^2
let tail = pi^2/8 - length(weight)*mean(weight)
let mon_noise_uv[0] = 1e6*sqrt((length(weight)*mean(s_tap*weight) + tail*s_tap[7])/160e-9)
let mon_density_nv[0] = 1e9*sqrt(s_tap[0])
let snr_lsb[0] = lsb_signal_uv/decision_noise_uv

echo "null_code = $&null_code"
echo "null_inside = $&null_inside"
echo "lsb_signal_uv = $&lsb_signal_uv"
echo "decision_noise_uv = $&decision_noise_uv"
echo "snr_lsb = $&snr_lsb"
echo "mon_noise_uv = $&mon_noise_uv"
echo "mon_density_nv = $&mon_density_nv"
echo "input_density_nv = $&input_density_nv"
echo "sense_tone_mv = $&sense_tone_mv"
print re_mon demod
quit 0
.endc
.end
