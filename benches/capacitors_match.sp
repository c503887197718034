* capacitors, capacitance of each integrating node and the mismatch of bp and lp

* FOUR COPIES
* Each copy is driven on one node, with every other port at ac ground.
vbpp in_bpp 0 dc 0 ac 1
vbpn in_bpn 0 dc 0 ac 1
vlpp in_lpp 0 dc 0 ac 1
vlpn in_lpn 0 dc 0 ac 1
xbpp 0 in_bpp 0 0 0 0 capacitors
xbpn 0 0 in_bpn 0 0 0 capacitors
xlpp 0 0 0 in_lpp 0 0 capacitors
xlpn 0 0 0 0 in_lpn 0 capacitors

.control
set num_threads=1
ac lin 1 20meg 20meg
let scale = 1e12/(2*pi*20e6)
let c_bpp = abs(imag(i(vbpp)))*scale
let c_bpn = abs(imag(i(vbpn)))*scale
let c_lpp = abs(imag(i(vlpp)))*scale
let c_lpn = abs(imag(i(vlpn)))*scale

* One name for the four capacitors and one for the two pairs, so each row judges them all
let c_pf = c_bpp
print c_pf
let c_pf = c_bpn
print c_pf
let c_pf = c_lpp
print c_pf
let c_pf = c_lpn
print c_pf
let mismatch_pct = 200*(c_bpp - c_bpn)/(c_bpp + c_bpn)
print mismatch_pct
let mismatch_pct = 200*(c_lpp - c_lpn)/(c_lpp + c_lpn)
print mismatch_pct
.endc
.end
