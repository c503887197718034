.subckt shadow vdd vss bpp bpn dp dn vcm ntune nbias pbias cal calb params: afilt=1.0

* Triode segment width scales as 1/afilt, so the servo gate sits at the same
* overdrive for every setting. The servo compares the replica gain against a
* divider fraction kt = afilt*kg.
.param wseg = {10/afilt}
.param kg = 0.2
.param kt = {kg*afilt}
.param leff = 88
.param lhead = 1.2
.param lgate = {kg*leff-lhead}
.param lgrest = {(1-kg)*leff-lhead}
.param ltap = {kt*leff-lhead}
.param ltrest = {(1-kt)*leff-lhead}

* MAIN SEGMENT
xtm tm ntune vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.38 as=6.38 pd=48.6 ps=48.6 $ ten tuned units
xmp0 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak to moderate inversion unit
xmp1 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp3 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp4 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp5 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp6 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp7 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp8 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp9 ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn0 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn3 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn4 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn5 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn6 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn7 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn8 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn9 mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcm1 dn vdd ma vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ same per-unit width as the steering switches
xcm2 dp vdd mb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnm1 mb bpp mb vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.6 ps=30.6 $ cross-coupled overlap, cancels the Cgd Miller swing
xnm2 ma bpn ma vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.6 ps=30.6

* STEERED SEGMENT, FIXED HALF
xts1 ts1 ntune vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=7 ad=4.64 as=4.64 pd=35.2 ps=35.2
xsp0 sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp1 sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp2 sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp3 sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp4 sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp5 sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp6 sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn0 sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn1 sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn2 sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn3 sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn4 sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn5 sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn6 sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcs1 dn vdd sa vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
xcs2 dp vdd sb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
xns1 sb bpp sb vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.05 as=3.05 pd=21.6 ps=21.6
xns2 sa bpn sa vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.05 as=3.05 pd=21.6 ps=21.6

* STEERED SEGMENT, REVERSING HALF
* Crossed onto d in filter mode, so the two halves cancel while d keeps
* the same DC current and the same switch load in both modes.
xts2 ts2 ntune vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=7 ad=4.64 as=4.64 pd=35.2 ps=35.2
xkp0 ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp1 ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp2 ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp3 ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp4 ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp5 ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkp6 ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn0 kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn1 kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn2 kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn3 kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn4 kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn5 kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn6 kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka dn cal ka vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
xkb dp cal kb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
xkc dp calb ka vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
xkd dn calb kb vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6
xnk1 kb bpp kb vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.05 as=3.05 pd=21.6 ps=21.6
xnk2 ka bpn ka vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.05 as=3.05 pd=21.6 ps=21.6

* D LOADS
xtl pl ntune vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp0 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit each, twelve a side
xlp1 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp2 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp3 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp4 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp5 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp6 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp7 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp8 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp9 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp10 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlp11 dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln0 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln1 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln2 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln3 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln4 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln5 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln6 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln7 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln8 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln9 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln10 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln11 dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtp0 dp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtp1 dp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtp2 dp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtp3 dp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtp4 dp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtn0 dn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtn1 dn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtn2 dn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtn3 dn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrtn4 dn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xcmp dp vcm vss sky130_fd_pr__res_high_po_0p35 l=16 $ holds the d common mode when R_T is off
xcmn dn vcm vss sky130_fd_pr__res_high_po_0p35 l=16
cwdp dp vss 6f $ wire load
cwdn dn vss 6f $ wire load

* GAIN REPLICA
* Two tuned units against ten in the main segment, with one triode segment a
* side. The pair uses the main unit device, because a longer channel did not
* track the main pair over code.
xtr tr ntune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xr1a ra gp tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two units, scaled copy of the main pair
xr1b ra gp tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2a rb gn tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2b rb gn tr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcr1 rn vdd ra vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr2 rp vdd rb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlrp rp pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrn rn pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrp rp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrn rn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}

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
* Difference of differences, (rp-rn)-(tp-tn), folded to a rail-to-rail
* output because the triode gate sits a few hundred mV above vss.
xte1 te1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte2 te2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1 xl rp te1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.05 as=3.05 pd=24.4 ps=24.4 $ large area for offset
xe2 xr rn te1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.05 as=3.05 pd=24.4 ps=24.4
xe3 xl tn te2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.05 as=3.05 pd=24.4 ps=24.4
xe4 xr tp te2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.05 as=3.05 pd=24.4 ps=24.4
xel xl xl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=6.09 as=6.09 pd=46.4 ps=46.4
xer xr xr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=6.09 as=6.09 pd=46.4 ps=46.4
xeo vg xr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=6.09 as=6.09 pd=46.4 ps=46.4
xef ym xl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=6.09 as=6.09 pd=46.4 ps=46.4
xem ym ym vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=2.32 pd=20.6 ps=20.6
xes vg ym vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=2.32 pd=20.6 ps=20.6
xcc vg vcm sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole, returned to vcm so R_T holds at high frequency
xrc1 rp rc1 vss sky130_fd_pr__res_high_po_0p35 l=16
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=16
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 l=16
xrc4 rc3 rc4 vss sky130_fd_pr__res_high_po_0p35 l=16
xrc5 rc4 vcm vss sky130_fd_pr__res_high_po_0p35 l=16
xrc6 rn rc6 vss sky130_fd_pr__res_high_po_0p35 l=16
xrc7 rc6 rc7 vss sky130_fd_pr__res_high_po_0p35 l=16
xrc8 rc7 rc8 vss sky130_fd_pr__res_high_po_0p35 l=16
xrc9 rc8 rc9 vss sky130_fd_pr__res_high_po_0p35 l=16
xrc10 rc9 vcm vss sky130_fd_pr__res_high_po_0p35 l=16
cwvg vg vss 5f $ wire load
cwrp rp vss 3f $ wire load
cwrn rn vss 3f $ wire load

.ends shadow
