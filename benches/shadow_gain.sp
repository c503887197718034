* shadow small-signal gain at 1 MHz, filter mode

.param vcm = {vdd * 12 / 19}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* BIAS
Inbias vdd nbias 10u
Xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipbias pbias vss 10u
Xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MODE AND INPUT
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vbpp bpp vcm dc 0 ac 0.5
Vbpn bpn vcm dc 0 ac 0.5 180

* LOAD
Cdp dp 0 30f
Cdn dn 0 30f

Xdut vdd vss bpp bpn dp dn vcm nbias pbias cal calb shadow

.control
set num_threads=1
op
let vg_v = v(xdut.vg)
let dcm_mv = 1e3 * (0.5 * (v(dp) + v(dn)) - v(vcm))
print vg_v dcm_mv
ac lin 1 1meg 1meg
let gain = mag(v(dp) - v(dn))
print gain
.endc
.end
