* fdccii follower, differential gain from Y1 to X

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vcm vcm 0 {vdd*12/19}
ibn vdd nbias 10u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
ipb pbias 0 10u
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1

* INPUTS
vy1p y1p vcm dc 0 ac 0.5
vy1n y1n vcm dc 0 ac 0.5 180
vy2p y2p vcm 0
vy2n y2n vcm 0
vy3p y3p vcm 0
vy3n y3n vcm 0
vy4p y4p vcm 0
vy4n y4n vcm 0

xdut vdd 0 y1p y1n y2p y2n y3p y3n y4p y4n xp xn zp zn nbias pbias ctrl fdccii
vzp zp vcm 0
vzn zn vcm 0

* COMMON-MODE LOOP
* The sensing divider and error amplifier of the level above, rebuilt from kit devices.
xrsp xp mid 0 sky130_fd_pr__res_high_po_0p35 l=100
xrsn xn mid 0 sky130_fd_pr__res_high_po_0p35 l=100
xcsp xp mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsn xn mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsense dsense mid src 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1
xmref ctrl vcm src 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1
xmtail src nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xpsense dsense dsense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1
xpdiode ctrl ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1

* TRANSCONDUCTOR INPUT
* The integrator's degenerated input pair on x, its tail from nbias in place of the tuning current.
xgp vdd xp sp 0 sky130_fd_pr__nfet_01v8_lvt W=13 L=0.5
xgn vdd xn sn 0 sky130_fd_pr__nfet_01v8_lvt W=13 L=0.5
xrdeg sp sn 0 sky130_fd_pr__res_high_po_0p35 l=3.2
xtp sp nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
xtn sn nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1

.control
set num_threads=1
save v(xp) v(xn) v(y1p) v(y1n) v(vcm)
op
let xcm_mv = 1000*((v(xp)+v(xn))/2-v(vcm))
print xcm_mv
* Figures come only from the working state, with x at vcm.
if abs(xcm_mv) < 100
  ac dec 20 100k 1g
  let h = (v(xp)-v(xn))/(v(y1p)-v(y1n))
  let gain_db = db(h)
  let lag = -180/pi*ph(h)
  meas ac gain_db_1mhz find gain_db at=1meg
  meas ac lag_deg_20mhz find lag at=20meg
else
  echo the x common mode is off vcm, so no figure is given
end
.endc
.end
