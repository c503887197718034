.subckt situtune vdd vss inp inn hpp hpn bpp bpn lpp lpn vcm ibias c0 c1 c2 c3 c4 c5 c6 cal kick osc

* DRIVERS
xdrivers vdd vss c0 c1 c2 c3 c4 c5 c6 cal kick osca b0 b1 b2 b3 b4 b5 b6 cald calb kickd osc drivers

* BLOCKS
xbias vdd vss ibias vcm nbias pbias bias
xdac vdd vss b0 b1 b2 b3 b4 b5 b6 calb nbias ntune dac
xcore vdd vss inp inn hpp hpn bpp bpn lpp lpn vcm nbias pbias ntune cald calb kickd core
xlimiter vdd vss hpp hpn cald calb nbias osca limiter

* WIRE LOADS
cwntune ntune vss 30f
cwnbias nbias vss 30f
cwpbias pbias vss 30f
cwvcm vcm vss 40f
cwcald cald vss 15f
cwcalb calb vss 15f
.ends situtune
