* ota effective transconductance at 20 MHz, tuning code 30

.param vcm = {vdd * 12 / 19}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* TUNING BIAS
* The DAC output diode at the reset code, 0.25 uA x (14 + 30 + 0.5).
Itune vdd ntune 11.125u
Xtune ntune ntune vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The cmfb's ctrl diode carries half of its tail, itune / 2, at balance.
Ictrl ctrl vss 5.5625u
Xctrl ctrl ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT AND SHORTED OUTPUTS
Vinp inp vcm dc 0 ac 0.5
Vinn inn vcm dc 0 ac 0.5 180
Voutp outp vcm 0
Voutn outn vcm 0

Xdut vdd vss inp inn outp outn ntune ctrl ota

.control
set num_threads=1
ac lin 1 20meg 20meg
let gm_us = 1e6 * mag(voutp#branch - voutn#branch)
print gm_us
.endc
.end
