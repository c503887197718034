* bias: vcm against 12/19 of vdd, and the nbias and pbias copies as a one-unit mirror sees them

* SUPPLY AND REFERENCE
* Both ramp up together over 10 us, and the figures are read 50 us later, because the
* block has no start-up aid and its loops must find the working point on their own.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vss vss 0 0
Iref vdd ibias pwl(0 0 10u 10u)

Xdut vdd vss ibias vcm nbias pbias bias

* CORE LOAD
* The core draws 3.4 to 4.8 uA from vcm in filter mode at code 30 (a diagnosis copy of the
* top level with a sense source on vcm, tt, ss_hot and ff_cold, schematic), and the top
* level puts 40 fF of wire on vcm.
Iload vcm vss pwl(0 0 10u 4u)
Cwire vcm vss 40f

* ONE-UNIT COPIES
* Drains held at 12/19 of vdd by the bench, so the copies do not load vcm.
Vhold hold 0 pwl(0 0 10u {vdd * 12 / 19})
Xncopy nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn hold nd 0
Xpcopy pd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vp pd hold 0

.control
set num_threads=1
op
echo "operating point"
print v(vcm) v(nbias) v(pbias) v(xdut.fx) v(xdut.go) v(xdut.vref)
tran 20n 60u
meas tran vdd_end find v(vdd) at=60u
meas tran vcm_end find v(vcm) at=60u
meas tran in_end find i(vn) at=60u
meas tran ip_end find i(vp) at=60u
meas tran go_end find v(xdut.go) at=60u
meas tran fx_end find v(xdut.fx) at=60u
let vcm_v = vcm_end
let vcm_error_mv = 1000 * (vcm_end - vdd_end * 12 / 19)
let ncopy_ua = 1e6 * in_end
let pcopy_ua = 1e6 * ip_end
let go_v = go_end
let fx_v = fx_end
print vcm_v vcm_error_mv ncopy_ua pcopy_ua go_v fx_v
.endc
.end
