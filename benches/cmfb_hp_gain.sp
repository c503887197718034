* cmfb_hp transconductance from one sensed output to the ctrl copy

.param vcm = {vdd * 12 / 19}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* The tail shares nbias, the diode of the 10 uA reference.
Itail vdd tail 10u
Xtail tail tail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Only sensep moves, so mid sees half of it through the sensing divider, and an open or
* misplaced resistor doubles or removes the figure.
Vsensep sensep vcm dc 0 ac 1
Vsensen sensen vcm dc 0

* A copy of the ctrl diode with its drain held at vcm stands for the loads it drives.
Xcopy copy ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vcopy copy vcm 0

Xdut vdd vss sensep sensen vcm tail ctrl cmfb_hp

.control
set num_threads=1
ac lin 1 1k 1k
let gsense_us = -1e6 * real(vcopy#branch)
print gsense_us
.endc
.end
