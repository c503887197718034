.subckt shadow vdd vss bpp bpn dp dn vcm ntune nbias pbias cal calb params: afilt=1.0

* Triode segment width scales as 1/afilt, so the servo gate sits at the same
* overdrive for every setting. The servo holds the replica's gain at the
* divider ratio kt/kg = afilt.
.param wseg = {6.5/afilt}
.param kg = 0.2
.param kt = {kg*afilt*1.06} $ the replica side carries less parasitic conductance than d, so its ratio is set 6 % high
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
xtf ts1 ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xsp sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=7 mult=7
xsn sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=7 mult=7
xcs1 dn vdd sa vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcs2 dp vdd sb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xns1 sb bpp sb vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xns2 sa bpn sa vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58

* STEERED SEGMENT, REVERSING HALF
* Crossed onto d in filter mode, so the two halves cancel while d keeps
* the same DC current and the same switch load in both modes.
xtk ts2 ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xkp ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=7 mult=7
xkn kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=7 mult=7
xka dn cal ka vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xkb dp cal kb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xkc dp calb ka vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xkd dn calb kb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnk1 kb bpp kb vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xnk2 ka bpn ka vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58

* D LOADS
xlp dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12 mult=12 $ twelve a side, wide so pl stays above the load bias amplifier floor at ss_cold
xln dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12 mult=12
xrtp dp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58} m=5 mult=5
xrtn dn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58} m=5 mult=5
xcmp dp dcm vss sky130_fd_pr__res_high_po_0p35 l=16 $ common-mode sense
xcmn dn dcm vss sky130_fd_pr__res_high_po_0p35 l=16
cwdp dp vss 6f $ wire load
cwdn dn vss 6f $ wire load

* D COMMON MODE
* The loop senses the d common mode itself and holds it at vcm, so R_T
* carries no DC current. A copy branch matched to the twelve load units per
* side moved d by up to 140 mV under mismatch.
xbt ba nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA
xb1 bd dcm ba vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gm, sets the loop bandwidth
xb2 pl vcm ba vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd bd bd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion, so bd stays 0.2 V above ba at ss_cold
xbm pl bd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp pl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole
cwpl pl vss 5f $ wire load
cwdc dcm vss 2f $ wire load

* GAIN REPLICA
* Four tuned units against ten in the main segment, with two triode segments
* a side. Each pair side is a stack of 4 units in series by 16 in parallel,
* the W/L of four units with sixteen times their area. It tracks the unit
* pair within 3 % over corners and code, where a single long device (W=30
* L=1.5) missed by up to 21 %.
xtg tr ntune vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xr1a r1a gp tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
xr1b r1b gp r1a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
xr1c r1c gp r1b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
xr1d ra gp r1c vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
xr2a r2a gn tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
xr2b r2b gn r2a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
xr2c r2c gn r2b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
xr2d rb gn r2c vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
xcr1 rn vdd ra vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcr2 rp vdd rb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrp rp plr vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 m=4 mult=4 $ W/L of the d load unit at 33 times its area, for matching
xlrn rn plr vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 m=4 mult=4
xrrp rp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58} m=2 mult=2
xrrn rn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58} m=2 mult=2
xrcp rp rcm vss sky130_fd_pr__res_high_po_0p35 l=40 $ 2.5 times the d resistor, same ratio as R_T
xrcn rn rcm vss sky130_fd_pr__res_high_po_0p35 l=40
cwrp rp vss 3f $ wire load
cwrn rn vss 3f $ wire load
cwrc rcm vss 2f $ wire load

* REPLICA COMMON MODE
* Same loop as on d, so the replica triode segments see the same DC as the
* main ones.
xct ca nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 cd rcm ca vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 plr vcm ca vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcm plr cd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcq plr vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwpr plr vss 3f $ wire load

* STEP AND REFERENCE DIVIDERS
xisp sp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 7.5 uA, sets a 31 mV step
xisn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
xte1 te1 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the two tails set the gain ratio of the two pairs
xte2 te2 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xe1 xl rp te1 vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ large area for offset
xe2 xr rn te1 vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xe3 xl tn te2 vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xe4 xr tp te2 vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xel xl xl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ weak inversion, keeps xl high at ss_cold
xer xr xl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
xeo vg xr vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ twice xel, for the twice-tail current of xes
xes vg nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice a servo tail, so the first stage balances
xcc vg zc sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ Miller compensation, twice the area to keep the replica input pole outside the loop bandwidth
xrz zc xr vss sky130_fd_pr__res_high_po_0p35 l=10 $ moves the right-half-plane zero
cwvg vg vss 5f $ wire load
cwxr xr vss 3f $ wire load

.ends shadow
