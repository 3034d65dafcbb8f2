* comparator bench: StrongARM offset by binary search, decision delay
* input common mode vdd-0.55 V (demodulator output level)
VDD vdd 0 {vdd}
VSS vss 0 0
VCM cm 0 {vdd-0.55}
VDIF vd 0 dc 0
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5
VCLK clk 0 pulse(0 {vdd} 1.95n 50p 50p 7.95n 12n)
XDUT vdd vss inp inn clk vdd out strongarm
CL out 0 5f
.option method=gear reltol=1e-4
.control
set num_threads=1
let lo = -10e-3
let hi = 10e-3
let n = 0
* one decision per run, 14 halvings (1.2 uV)
while n < 14
  let mid = 0.5*(lo + hi)
  alter vdif dc = $&mid
  tran 10p 11n
  let vq = -1e99
  meas tran vq find v(out) at=10.8n
  if vq < -1e98
    echo "comparator bench: no output"
    quit 1
  end
  if vq > 0.5*v(vdd)[0]
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let offset_mv = 1e3*0.5*(lo + hi)
if abs(offset_mv) > 9.9
  echo "comparator bench: offset out of search range"
  quit 1
end
set offset_fig = "$&offset_mv"
* decision delay: +10 mV, -10 mV, +10 mV on three clock edges (12 ns period)
alter @vdif[pwl] = [ 0 10m 12n 10m 12.1n -10m 24n -10m 24.1n 10m 34n 10m ]
tran 10p 34n
let vhalf = 0.5*v(vdd)[0]
let tfo = -1e99
let tro = -1e99
meas tran tfo when v(out)=vhalf fall=1 td=13.5n
meas tran tro when v(out)=vhalf rise=1 td=25.5n
if tfo < -1e98
  echo "comparator bench: no falling decision"
  quit 1
end
if tro < -1e98
  echo "comparator bench: no rising decision"
  quit 1
end
let delay_ns = 1e9*max(tfo - 13.975e-9, tro - 25.975e-9)
echo "offset_mv = $offset_fig"
echo "delay_ns = $&delay_ns"
quit 0
.endc
.end
