.subckt drivers vdd vss c0 c1 c2 c3 c4 c5 c6 cal kick osca b0 b1 b2 b3 b4 b5 b6 cald calb kickd osc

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

* OSC DRIVER
xdrvosc osca vss vss vdd vdd osc sky130_fd_sc_hd__buf_2
.ends drivers
