* dac output current at codes 0, 64 and 127 against its straight line, filter mode

.param vcm = {vdd * 12 / 19}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* BIAS
* The bias block's nbias master, fed by the 10 uA reference
Inbias vdd nbias 10u
Xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE
* 0 until 10 us, 64 until 20 us, 127 after; the half cell stays on (filter mode).
Vb0 b0 0 pwl(0 0 20u 0 20.001u {vdd})
Vb1 b1 0 pwl(0 0 20u 0 20.001u {vdd})
Vb2 b2 0 pwl(0 0 20u 0 20.001u {vdd})
Vb3 b3 0 pwl(0 0 20u 0 20.001u {vdd})
Vb4 b4 0 pwl(0 0 20u 0 20.001u {vdd})
Vb5 b5 0 pwl(0 0 20u 0 20.001u {vdd})
Vb6 b6 0 pwl(0 0 10u 0 10.001u {vdd})
Vhalf half 0 {vdd}

* TUNING UNIT COPY
* One integrator tail unit on ntune, its drain held at vcm
Xcopy copy ntune vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcopy vcm copy 0

Xdut vdd vss b0 b1 b2 b3 b4 b5 b6 half nbias ntune dac

.control
set num_threads=1
tran 20n 30u

* Sentinels, so that a failed measure shows as a zero current and not an old value
let i0 = 0
let i64 = 0
let i127 = 0
meas tran i0 avg i(vcopy) from=9u to=10u
meas tran i64 avg i(vcopy) from=19u to=20u
meas tran i127 avg i(vcopy) from=29u to=30u
meas tran ntune_v avg v(ntune) from=29u to=30u
let i0_ua = 1e6 * i0
let i64_ua = 1e6 * i64
let i127_ua = 1e6 * i127
print i0_ua i64_ua i127_ua ntune_v

* Line through zero with the unit current of code 0, I_u = I(0) / 14.5
if i0 > 0 & i64 > 0 & i127 > 0
  let unit_ua = i0_ua / 14.5
  let dev64_pct = 100 * (i64_ua / (unit_ua * 78.5) - 1)
  let dev127_pct = 100 * (i127_ua / (unit_ua * 141.5) - 1)
  let line_dev_pct = abs(dev64_pct)
  if abs(dev127_pct) > line_dev_pct
    let line_dev_pct = abs(dev127_pct)
  end
else
  echo "a measure failed"
  let unit_ua = 0
  let dev64_pct = 1e3
  let dev127_pct = 1e3
  let line_dev_pct = 1e3
end
print unit_ua dev64_pct dev127_pct line_dev_pct
.endc
.end
