* limiter squaring of hp: osc duty cycle and edges per input period from 0.5 to 2 times the least oscillation amplitude

* INPUT RANGE
* The smallest oscillation of the osc bench over the four corners and the two crossings of
* signoff/crossings.toml is 32.7 mV differential peak on bp (code 0 at ss_cold), the largest
* 67.1 mV, and hp runs about 2% above bp. hp steps through 0.5, 0.71, 1, 1.41 and 2 times 33 mV,
* five periods each. The runs at 5 and
* 32 MHz span the oscillation's range (code 0 at ss_hot, code 127 at ff and -40 C). The slow
* one crosses the threshold slowest, and in the fast one the limiter's delays take the largest
* part of a period.
.param amin = 0.033
.param fhp = 5meg
.param nper = 5
.param t0 = 0.2u
.param tseg = {nper / fhp}
* The follower's x sits within 5 mV of vcm over the corners.
.param vcmhp = {vdd * 12 / 19}

* SUPPLIES AND BIAS
* The limiter has its own source for its current. nbias is a kit-device mirror from 10 uA,
* the bias block's reference, with the wire load of nbias at the top level.
vsup vdd 0 {vdd}
vlim vddl 0 {vdd}
ibn vdd nbias 10u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwnbias nbias 0 30f

* MODE AND OSC DRIVERS
* The drawn drivers of the top level, with the code inputs low; cal rises at 0.1 us, after a
* filter-mode stretch. osc drives the logic's input and a wire through them.
vcal cal 0 pwl(0 0 0.1u 0 0.101u {vdd})
xdrivers vdd 0 0 0 0 0 0 0 0 cal 0 osc b0 b1 b2 b3 b4 b5 b6 cald calb kickd oscd drivers
cwcald cald 0 15f
cwcalb calb 0 15f

* HP SOURCE
* A sine on each side in opposite phase, its amplitude stepped at the segments' zero crossings.
* The source impedance is the summing follower's at hp in calibration mode with every load of
* hp (ota, cmfb_hp, limiter, wire and fixture), fitted per side from 1 MHz to 1 GHz at tt on
* the extracted leaves: 90 ohm in series with 1.2 uH across 1.5 kohm, and 440 fF on hp.
* ss_hot is 40% higher at 17 MHz.
bsp srcp 0 v = {vcmhp} + ({0.5 * amin}) * (0.5 + 0.21 * u(time - ({t0 + tseg})) + 0.29 * u(time - ({t0 + 2 * tseg})) + 0.41 * u(time - ({t0 + 3 * tseg})) + 0.59 * u(time - ({t0 + 4 * tseg}))) * sin(2 * pi * ({fhp}) * (time - ({t0})))
bsn srcn 0 v = {vcmhp} - ({0.5 * amin}) * (0.5 + 0.21 * u(time - ({t0 + tseg})) + 0.29 * u(time - ({t0 + 2 * tseg})) + 0.41 * u(time - ({t0 + 3 * tseg})) + 0.59 * u(time - ({t0 + 4 * tseg}))) * sin(2 * pi * ({fhp}) * (time - ({t0})))
rsp srcp mp 90
lsp mp hpp 1.2u
rlp mp hpp 1.5k
chpp hpp 0 440f
rsn srcn mn 90
lsn mn hpn 1.2u
rln mn hpn 1.5k
chpn hpn 0 440f

* LIMITER
xdut vddl 0 hpp hpn cald calb nbias osc limiter
cwoscd oscd 0 5f

.control
set num_threads=1
* The figures come from vectors on a 50 ps grid, so no meas can keep an old value. Steps are
* left to the truncation error up to 1 ns, and the grid interpolates between them.
foreach f 5e6 32e6
  alterparam fhp = $f
  reset
  let tstop = 0.2e-6 + 25 / $f
  tran 0.05n $&tstop 0 1n
  let idd_lim = -vlim#branch
  let hpd = v(hpp) - v(hpn)
  linearize v(osc) v(vdd) hpd idd_lim
  let points = length(time)
  let finish = time[points - 1]
  let stop_time = 0.2e-6 + 25 / $f
  if finish < stop_time - 1e-9
    echo "the run at $f Hz ended early, so every figure of it fails"
    let edges_per_period = 0
    let duty_pct = 0
    print edges_per_period duty_pct
  end

  * FILTER MODE
  * Before cal rises at 0.1 us, with hp driven: the limiter's current and osc's highest level
  let filter = (time ge 20e-9) and (time lt 95e-9)
  let off_na = 1e9 * mean(idd_lim * filter) / mean(filter)
  let osc_off_mv = 1e3 * vecmax(v(osc) * filter)
  let settled = (time ge 150e-9) and (time lt 200e-9)
  let cal_ua = 1e6 * mean(idd_lim * settled) / mean(settled)
  print off_na osc_off_mv cal_ua

  * CALIBRATION MODE
  * Each segment from 1.25 to 4.25 periods after its step: three whole periods between input
  * peaks, the first period after the step left out. Duty is the time above half the supply.
  let hi = v(osc) gt (v(vdd)[0] / 2)
  let last = points - 1
  let before = points - 2
  let change = abs(hi[1,$&last] - hi[0,$&before])
  let later = time[1,$&last]
  let k = 0
  while k < 5
    let from = 0.2e-6 + (5 * k + 1.25) / $f
    let to = from + 3 / $f
    let inside = (time ge from) and (time lt to)
    let inside_later = (later ge from) and (later lt to)
    let hp_mv = 500 * (vecmax(hpd * inside) - vecmin(hpd * inside))
    let duty_pct = 100 * mean(hi * inside) / mean(inside)
    let edges_per_period = mean(change * inside_later) * length(change) / 3
    print hp_mv duty_pct edges_per_period
    let k = k + 1
  end
end
.endc
.end
