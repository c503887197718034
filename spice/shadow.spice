.subckt shadow vdd vss bpp bpn dp dn vcm ntune nbias pbias cal calb params: afilt=1.0

* Triode segment width scales as 1/afilt, so the servo gate sits at the same
* overdrive for every setting. The servo holds the replica's gain at the
* divider ratio kt/kg = afilt.
.param wseg = {6.5/afilt}
.param kg = 0.2
.param kt = {kg*afilt}
.param leff = 88
.param lhead = 1.2
.param lgate = {kg*leff-lhead}
.param lgrest = {(1-kg)*leff-lhead}
.param ltap = {kt*leff-lhead}
.param ltrest = {(1-kt)*leff-lhead}

* MAIN SEGMENT
xtm tm ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 $ short tuned unit, W/L of the ntune unit, 50 mV more headroom
xmp ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10 $ weak to moderate inversion unit
xmn mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
xcm1 dn vdd ma vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same per-unit width as the steering switches
xcm2 dp vdd mb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnm1 mb bpp mb vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cross-coupled overlap, cancels the Cgd Miller swing
xnm2 ma bpn ma vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* STEERED SEGMENT, FIXED HALF
* Nine units a half against ten in the main segment. With afilt trimmed to 0.78 for Q,
* the calibration gain is 0.78 * 28 / 10 = 2.18, and the loop's excess phase adds to
* it, so the oscillation keeps growing.
xtf ts1 ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9
xsp sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=9 mult=9
xsn sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=9 mult=9
xcs1 dn vdd sa vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xcs2 dp vdd sb vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xns1 sb bpp sb vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
xns2 sa bpn sa vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* STEERED SEGMENT, REVERSING HALF
* Crossed onto d in filter mode, so the two halves cancel while d keeps
* the same DC current and the same switch load in both modes.
xtk ts2 ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9 mult=9
xkp ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=9 mult=9
xkn kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=9 mult=9
xka dn cal ka vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkb dp cal kb vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkc dp calb ka vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkd dn calb kb vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xnk1 kb bpp kb vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
xnk2 ka bpn ka vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58

* D LOADS
xlp dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12 mult=12 $ twelve a side, wide so pl stays above the load bias amplifier floor at ss_cold
xln dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12 mult=12
xrtp dp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58} m=5 mult=5
xrtn dn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58} m=5 mult=5
xcmp dp vcm vss sky130_fd_pr__res_high_po_0p35 l=16 $ holds the d common mode when R_T is off
xcmn dn vcm vss sky130_fd_pr__res_high_po_0p35 l=16
cwdp dp vss 6f $ wire load
cwdn dn vss 6f $ wire load

* LOAD BIAS
* A unit tail, pair and cascode copy the path into d, and the loop sets pl so
* that one load unit matches it with its drain at vcm. Any current left over
* would flow in R_T and move its operating point, which near threshold
* changes A by about 1 %/mV at ss_cold.
xtb bt ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp bc vcm bt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xbc br vdd bc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl br pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbr br vcm vss sky130_fd_pr__res_high_po_0p35 l=80 $ low impedance for the loop, high against the amplifier offset
xbt ba nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA
xb1 bd br ba vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gm, sets the loop bandwidth
xb2 pl vcm ba vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd bd bd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion, so bd stays 0.2 V above ba at ss_cold
xbm pl bd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp pl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole of the load bias loop
cwpl pl vss 5f $ wire load
cwbr br vss 2f $ wire load

* GAIN REPLICA
* Two tuned units against ten in the main segment, with one triode segment a
* side. The pair uses the main unit device, because a longer channel did not
* track the main pair over code.
xtg tr ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xr1a ra gp tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two units, scaled copy of the main pair
xr1b ra gp tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2a rb gn tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2b rb gn tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcr1 rn vdd ra vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr2 rp vdd rb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Each replica side also gets an idle branch and a second load, so its
* output conductance per R_T segment comes near the main d node's.
xtip ipt ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip ipc vcm ipt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xipc rp vdd ipc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtin int ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin inc vcm int vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xinc rn vdd inc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlrp rp pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlrq rp pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlrn rn pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlro rn pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrrp rp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrn rn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrcp0 rp rp1 vss sky130_fd_pr__res_high_po_0p35 l=16 $ five times the d resistor, same ratio as R_T
xrcp1 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=16
xrcp2 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=16
xrcp3 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=16
xrcp4 rp4 vcm vss sky130_fd_pr__res_high_po_0p35 l=16
xrcn0 rn rn1 vss sky130_fd_pr__res_high_po_0p35 l=16
xrcn1 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=16
xrcn2 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=16
xrcn3 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=16
xrcn4 rn4 vcm vss sky130_fd_pr__res_high_po_0p35 l=16
cwrp rp vss 3f $ wire load
cwrn rn vss 3f $ wire load

* STEP AND REFERENCE DIVIDERS
xisp sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 uA, sets a 21 mV step
xisn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrg1 sp gp vss sky130_fd_pr__res_high_po_1p41 l={lgrest}
xrg2 gp vcm vss sky130_fd_pr__res_high_po_1p41 l={lgate}
xrt1 sp tp vss sky130_fd_pr__res_high_po_1p41 l={ltrest}
xrt2 tp vcm vss sky130_fd_pr__res_high_po_1p41 l={ltap}
xrg3 sn gn vss sky130_fd_pr__res_high_po_1p41 l={lgrest}
xrg4 gn vcm vss sky130_fd_pr__res_high_po_1p41 l={lgate}
xrt3 sn tn vss sky130_fd_pr__res_high_po_1p41 l={ltrest}
xrt4 tn vcm vss sky130_fd_pr__res_high_po_1p41 l={ltap}

* SERVO AMPLIFIER
* Difference of differences, (rp-rn)-(tp-tn), into a mirror, then a PMOS
* common-source stage. The second stage copies the mirror diode at the same
* current density, so the first stage balances with no systematic offset.
xte1 te1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte2 te2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1 xl rp te1 vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ large area for offset
xe2 xr rn te1 vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xe3 xl tn te2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xe4 xr tp te2 vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xel xl xl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ weak inversion, keeps xl high at ss_cold
xer xr xl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
xeo vg xr vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ twice xel, for the twice-tail current of xes
xes vg nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA unit, low Vdsat so vg can sit at 0.17 V
xcc vg zc sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Miller compensation
xrz zc xr vss sky130_fd_pr__res_high_po_0p35 l=10 $ moves the right-half-plane zero
cwvg vg vss 5f $ wire load
cwxr xr vss 3f $ wire load

.ends shadow
