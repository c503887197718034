* Drawn core bandpass at a fixed tuning code, filter mode

.param vcm = {vdd * 12 / 19}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* BIASES
* nbias and pbias as the bias block makes them from its 10 uA, and ntune as the DAC's output
* diode makes it at code 48, 0.25 uA x (14 + 48 + 0.5).
Inbias vdd nbias 10u
Xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipbias pbias vss 10u
Xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Itune vdd ntune 15.625u
Xtune ntune ntune vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MODE
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vkick kick 0 0

* INPUT THROUGH 1 KOHM A SIDE, OUTPUTS LOADED WITH 50 FF
Vinp sp vcm dc 0 ac 0.5
Vinn sn vcm dc 0 ac 0.5 180
Rinp sp inp 1k
Rinn sn inn 1k
Clhpp hpp 0 50f
Clhpn hpn 0 50f
Clbpp bpp 0 50f
Clbpn bpn 0 50f
Cllpp lpp 0 50f
Cllpn lpn 0 50f

Xdut vdd vss inp inn hpp hpn bpp bpn lpp lpn vcm nbias pbias ntune cal calb kick core

.control
set num_threads=1
op
* An operating point that fell back to a transient one, or a stuck loop, shows as bp off its
* common mode or off balance, and then Q is set to fail.
let cm_mv = 1000 * ((v(bpp) + v(bpn)) / 2 - v(vcm))
let balance_mv = 1000 * (v(bpp) - v(bpn))
print cm_mv balance_mv
set stuck = 0
if abs(cm_mv) > 50 | abs(balance_mv) > 20
  echo "core_bandpass: bp is off its operating point"
  set stuck = 1
end

ac dec 200 2meg 100meg
let gain = mag(v(bpp) - v(bpn))
let q = -1
let f0 = 0
meas ac q max gain
meas ac f0 max_at gain
if $stuck > 0
  let q = -1
end
let f0_mhz = f0 / 1e6
print q f0_mhz
.endc
.end
