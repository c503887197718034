* SituTune top level: core, tuning DAC, limiter, bias and the kit-cell drivers between the logic and the analog

.subckt situtune vdd vss inp inn hpp hpn bpp bpn lpp lpn vcm ibias c0 c1 c2 c3 c4 c5 c6 cal kick osc

* CODE DRIVERS
xdrv0 c0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xdrv1 c1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xdrv2 c2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xdrv3 c3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xdrv4 c4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xdrv5 c5 vss vss vdd vdd b5 sky130_fd_sc_hd__buf_2
xdrv6 c6 vss vss vdd vdd b6 sky130_fd_sc_hd__buf_2

* MODE DRIVERS
* The half-unit DAC cell is on exactly when calibration is off, so it shares calb.
xdrvcal cal vss vss vdd vdd cald sky130_fd_sc_hd__buf_2
xdrvcalb cal vss vss vdd vdd calb sky130_fd_sc_hd__inv_2
xdrvkick kick vss vss vdd vdd kickd sky130_fd_sc_hd__buf_2

* BLOCKS
xbias vdd vss ibias vcm nbias pbias bias
xdac vdd vss b0 b1 b2 b3 b4 b5 b6 calb nbias ntune dac
xcore vdd vss inp inn hpp hpn bpp bpn lpp lpn vcm nbias pbias ntune cald calb kickd core
xlimiter vdd vss hpp hpn cald calb nbias osca limiter

* OSC DRIVER
xdrvosc osca vss vss vdd vdd osc sky130_fd_sc_hd__buf_2

* WIRE LOADS
cwntune ntune vss 30f
cwnbias nbias vss 30f
cwpbias pbias vss 30f
cwvcm vcm vss 40f
cwcald cald vss 15f
cwcalb calb vss 15f
.ends situtune
