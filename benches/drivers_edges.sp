* drivers: edges and delays of the b6 code driver and the calb inverter into their top-level loads

.param vcm = {vdd * 12 / 19}
.param vds = {vdd - 0.7}

* SUPPLIES
vsup vdd 0 {vdd}
vss vss 0 0
vcmsrc vcm 0 {vcm}
vdssrc ds 0 {vds}

* INPUTS
* A ramp of 0.2 ns, about the edge of a kit flip-flop's output under a light load. c6 and
* cal rise at 2 ns and fall at 12 ns, and the other inputs stay low.
vc6 c6 0 pwl(0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0)
vcal cal 0 pwl(0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0)
vlow low 0 0

xdut vdd vss low low low low low low c6 cal low low b0 b1 b2 b3 b4 b5 b6 cald calb kickd osc drivers

* B6 LOAD
* The DAC's largest switch, between its pfet diode node and the unit sink, with no current.
xs6 ds b6 ds vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CALB LOAD
* Every gate on calb at the top level and the top level's wire estimate. The core's and
* shadow's switches carry signals about vcm, the limiter's pfets sit at vdd, and its
* hold-down and the DAC's half-unit switch sit low.
xsin vcm calb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsjn vcm calb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp vcm calb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdp vcm calb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkc vcm calb vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkd vcm calb vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3 vdd calb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 vdd calb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xco vss calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsh ds calb ds vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwcalb calb 0 15f

.control
set num_threads=1
tran 2p 22n
let half = v(vdd)[0] / 2
let low10 = v(vdd)[0] * 0.1
let high90 = v(vdd)[0] * 0.9

* Each result is set negative first, so a measure that fails leaves a figure that fails.
let b6_delay_rise = -1
let b6_delay_fall = -1
let b6_rise = -1
let b6_fall = -1
let calb_delay_fall = -1
let calb_delay_rise = -1
let calb_fall = -1
let calb_rise = -1
meas tran b6_delay_rise trig v(c6) val=$&half rise=1 targ v(b6) val=$&half rise=1
meas tran b6_delay_fall trig v(c6) val=$&half fall=1 targ v(b6) val=$&half fall=1
meas tran b6_rise trig v(b6) val=$&low10 rise=1 targ v(b6) val=$&high90 rise=1
meas tran b6_fall trig v(b6) val=$&high90 fall=1 targ v(b6) val=$&low10 fall=1
meas tran calb_delay_fall trig v(cal) val=$&half rise=1 targ v(calb) val=$&half fall=1
meas tran calb_delay_rise trig v(cal) val=$&half fall=1 targ v(calb) val=$&half rise=1
meas tran calb_fall trig v(calb) val=$&high90 fall=1 targ v(calb) val=$&low10 fall=1
meas tran calb_rise trig v(calb) val=$&low10 rise=1 targ v(calb) val=$&high90 rise=1

* 10 to 90% edges and 50% delays, rising then falling output
let code_edge_ps = 1e12 * b6_rise
print code_edge_ps
let code_edge_ps = 1e12 * b6_fall
print code_edge_ps
let code_delay_ps = 1e12 * b6_delay_rise
print code_delay_ps
let code_delay_ps = 1e12 * b6_delay_fall
print code_delay_ps
let calb_edge_ps = 1e12 * calb_rise
print calb_edge_ps
let calb_edge_ps = 1e12 * calb_fall
print calb_edge_ps
let calb_delay_ps = 1e12 * calb_delay_rise
print calb_delay_ps
let calb_delay_ps = 1e12 * calb_delay_fall
print calb_delay_ps
.endc
.end
