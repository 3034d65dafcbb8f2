band measurement on known curves
* The baseline path vict2 and the guarded path vict, 20 dB down, are RC low-passes. The
* parameters put a 100 MHz pole on one of them and move the other's far out of band. With
* the pole on the baseline the improvement falls as
* 20 - 10 log10(1 + (f/100 MHz)^2): 10.00 dB at 300 MHz, 10.59 dB at 278 MHz (the last point
* at or below 300 MHz of a decade grid of 20 points from 1 to 500 MHz) and 5.85 dB at
* 500 MHz. With the pole on the guarded path it rises from 20.00 dB at 1 MHz.
.param rbase=1k rguard=1m
Vsrc src 0 dc 0 ac 1
Rbase src vict2 {rbase}
Cbase vict2 0 1.5915494p
Rguard src nguard {rguard}
Cguard nguard 0 1.5915494p
Eguard vict 0 nguard 0 0.1

.control
set num_threads=1
let band = vector(2)

* FALLING CURVE
.include $ROOT/benches/band.ctl
let falling_300mhz_db = band[0]
let falling_500mhz_db = band[1]
echo "falling_300mhz_db = $&falling_300mhz_db"
echo "falling_500mhz_db = $&falling_500mhz_db"

* RISING CURVE
alterparam rbase = 1m
alterparam rguard = 1k
reset
.include $ROOT/benches/band.ctl
let rising_300mhz_db = band[0]
let rising_500mhz_db = band[1]
echo "rising_300mhz_db = $&rising_300mhz_db"
echo "rising_500mhz_db = $&rising_500mhz_db"
.endc
.end
