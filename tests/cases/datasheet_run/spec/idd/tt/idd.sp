* situtune supply current in filter mode
vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias 10u
rrefshunt ibias 0 1g
vinp inps vcm dc 0
vinn inns vcm dc 0
rinp inps inp 1k
rinn inns inn 1k
cloadlpp lpp 0 50f
cloadlpn lpn 0 50f
cloadbpp bpp 0 50f
cloadbpn bpn 0 50f
cloadhpp hpp 0 50f
cloadhpn hpn 0 50f
cloadvcm vcm 0 50f
.end
