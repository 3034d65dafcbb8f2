spot bench
.include $ROOT/benches/harness.spice

* AGGRESSOR
Vagg src 0 dc 0 ac 1

.control
set num_threads=1
let r12 = vector(32)
let r100 = vector(32)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  ac lin 1 12.5e6 12.5e6
  let r12[$c] = db(mag(v(vict2))/mag(v(vict)))
  ac lin 1 100e6 100e6
  let r100[$c] = db(mag(v(vict2))/mag(v(vict)))
end

* BEST CODE AND ITS WORSE NEIGHBOUR
let best = 0
let k = 1
while k < 32
  if r12[k] > r12[best]
    let best = k
  end
  let k = k + 1
end
if best = 0
  let worse = r100[1]
else
  if best = 31
    let worse = r100[30]
  else
    let worse = r100[best-1]
    if r100[best+1] < worse
      let worse = r100[best+1]
    end
  end
end
echo "improvement_100mhz_db = $&worse"
echo "best_code = $&best"
.endc
.end
