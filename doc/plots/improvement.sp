improvement plot
.include $ROOT/benches/harness.spice

* AGGRESSOR
Vagg src 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8

* BEST CODE
* Picked as the isolation bench picks it, by the improvement at 12.5 MHz.
let r12 = vector(32)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  ac lin 1 12.5e6 12.5e6
  let r12[$c] = db(mag(v(vict2))/mag(v(vict)))
end
let best = 0
let k = 1
while k < 32
  if r12[k] > r12[best]
    let best = k
  end
  let k = k + 1
end
set bestcode = $&best
echo "best_code = $bestcode"

* CURVE AT THE BEST CODE
* The code column repeats the best code on every row, so the file says which code it holds.
alterparam code = $bestcode
reset
ac dec 20 1e6 5e8
let improvement_db = db(mag(v(vict2))/mag(v(vict)))
let code = 0*improvement_db + $bestcode
wrdata improvement.txt improvement_db code
let lowest = vecmin(improvement_db)
echo "lowest_db = $&lowest"
.endc
.end
