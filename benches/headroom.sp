headroom bench
.include $ROOT/benches/harness.spice

* AGGRESSOR
.param amp=0.01
Vagg src 0 dc 0 ac 1 sin(0 {amp} 300e6)

.control
set num_threads=1

* BEST CODE FROM THE 12.5 MHZ SWEEP
let r12 = vector(32)
let best = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  ac lin 1 12.5e6 12.5e6
  let r12[$c] = db(mag(v(vict2))/mag(v(vict)))
end
let k = 1
while k < 32
  if r12[k] > r12[best]
    let best = k
  end
  let k = k + 1
end
set bestcode = $&best
alterparam code = $bestcode

* SMALL-SIGNAL REFERENCE AT 300 MHZ, SAME CODE
reset
ac lin 1 300e6 300e6
let acref = db(mag(v(vict2))/mag(v(vict)))
set acref = $&acref

* QUIET RUN
* The circuit drifts slowly away from its operating point in the first tens of ns. That
* drift is the same in every run, so it is taken from a run without drive and subtracted.
alterparam amp = 0
reset
tran 5p 40n 20n 5p
linearize v(vict) v(sense)
let vict0 = v(vict)
let sense0 = v(sense)
set quiet = $curplot

* RISING AGGRESSOR AT 300 MHZ
setplot const
compose drive values 0.01 0.05 0.1 0.2 0.4 0.6 0.8 1.0
let sense_mv = vector(8)
let impr = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let a = drive[$k]
  alterparam amp = $&a
  reset
  tran 5p 40n 20n 5p
  linearize v(vict) v(vict2) v(sense)
  let w = 2*pi*300e6
  let vv = v(vict) - {$quiet}.vict0
  let vs = v(sense) - {$quiet}.sense0
  let ci = mean(vv*cos(w*time))
  let si = mean(vv*sin(w*time))
  let cb = mean(v(vict2)*cos(w*time))
  let sb = mean(v(vict2)*sin(w*time))
  let cs = mean(vs*cos(w*time))
  let ss = mean(vs*sin(w*time))
  let impr[$k] = 10*log10((cb^2+sb^2)/(ci^2+si^2))
  let sense_mv[$k] = 2000*sqrt(cs^2+ss^2)
end
setplot const
print sense_mv impr

* AGREEMENT OF THE SMALLEST DRIVE WITH THE REFERENCE
let small_signal_db = $acref
let tran_small_db = impr[0]
let tran_vs_ac_db = abs(impr[0] - small_signal_db)
echo "small_signal_db = $&small_signal_db"
echo "tran_small_db = $&tran_small_db"
echo "tran_vs_ac_db = $&tran_vs_ac_db"
echo "best_code = $&best"

* 1 DB POINT, INTERPOLATED IN SENSE AMPLITUDE
let p1db_mv = -1
let k = 1
while k < 8
  if p1db_mv < 0
    if impr[k] < small_signal_db - 1
      let frac = (impr[k-1] - (small_signal_db - 1))/(impr[k-1] - impr[k])
      let p1db_mv = sense_mv[k-1] + frac*(sense_mv[k] - sense_mv[k-1])
    end
  end
  let k = k + 1
end
* A guard that never drops by 1 dB up to the largest drive prints no headroom figure.
if p1db_mv < 0
  echo "headroom: no 1 dB drop up to the largest drive"
else
  echo "p1db_mv = $&p1db_mv"
end
.endc
.end
