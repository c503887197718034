.subckt shadow vdd vss bpp bpn dp dn vcm nbias pbias cal calb params: afilt=1.13

* Every tail is a unit on nbias, not on ntune, so gm_s and R_T stay the same over the
* code range and the servo gate stays inside its range at ss_cold. Triode segment width
* scales as 1/afilt, so the servo gate sits at the same overdrive for every setting. The
* servo holds the replica's gain at the divider ratio kt/kg = 4 afilt.
.param wseg = {5.2/afilt}
.param kg = 0.2
.param kt = {4*kg*afilt}
.param leff = 88
.param lhead = 1.2
.param lgate = {kg*leff-lhead}
.param lgrest = {(1-kg)*leff-lhead}
.param ltap = {kt*leff-lhead}
.param ltrest = {(1-kt)*leff-lhead}

* MAIN SEGMENT
xtm tm nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=10 mult=10 $ long unit of about 11 uA, so the tail ratios to the replica hold under mismatch
xmp ma bpp tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10 $ weak to moderate inversion unit
xmn mb bpn tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
xcm1 dn vdd ma vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same per-unit width as the steering switches
xcm2 dp vdd mb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnm1 mb bpp mb vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cross-coupled overlap, cancels the Cgd Miller swing
xnm2 ma bpn ma vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* STEERED SEGMENT, FIXED HALF
* Ten units a half, as in the main segment, so the calibration gain is three times the
* filter-mode gain.
xtf ts1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=10 mult=10
xsp sa bpp ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
xsn sb bpn ts1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
xcs1 dn vdd sa vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcs2 dp vdd sb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xns1 sb bpp sb vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xns2 sa bpn sa vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* STEERED SEGMENT, REVERSING HALF
* Crossed onto d in filter mode, so the two halves cancel while d keeps
* the same DC current and the same switch load in both modes.
xtk ts2 nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=10 mult=10
xkp ka bpp ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
xkn kb bpn ts2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
xka dn cal ka vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkb dp cal kb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkc dp calb ka vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkd dn calb kb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk1 kb bpp kb vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnk2 ka bpn ka vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* D LOADS
xlp dp pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15 mult=15 $ one load unit for each of the 15 tail units that reach a side
xln dn pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15 mult=15
xrtp dp vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58} m=5 mult=5
xrtn dn vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58} m=5 mult=5
xcmp dp vcm vss sky130_fd_pr__res_high_po_0p35 l=16 $ holds the d common mode when R_T is off
xcmn dn vcm vss sky130_fd_pr__res_high_po_0p35 l=16

* LOAD BIAS
* A unit tail, pair and cascode copy the path into d, and the loop sets pl so
* that one load unit matches it with its drain at vcm. Any current left over
* would flow in R_T and move its operating point, which near threshold
* changes A by about 1 %/mV at ss_cold.
xtb bt nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbp bc vcm bt vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xbc br vdd bc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl br pl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbr br vcm vss sky130_fd_pr__res_high_po_0p35 l=80 $ low impedance for the loop, high against the amplifier offset
xbt ba nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA
xb1 bd br ba vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gm, sets the loop bandwidth
xb2 pl vcm ba vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, so bd stays above ba with vcm up to 1.6 V; with pfet_01v8 a start with vcm high kept the amplifier off
xbm pl bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp pl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole of the load bias loop

* GAIN REPLICA
* The pair runs at the main pair's current per W/L, so both sit at the same inversion
* level, with a long channel for offset: 640 um2 a side. Its R_T is four segments in
* series, so it works at four times the filter gain and the amplifier's offset counts
* a quarter. Its common-mode resistors keep the main d ratio, twenty times R16.
xtg tr nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2
xr1 ra gp tr vss sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
xr2 rb gn tr vss sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcr1 rn vdd ra vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr2 rp vdd rb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlrp rp prl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt for headroom at ss_cold, long so their mismatch is 0.2 mV at the pair
xlrn rn prl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrrp1 rp vg rp1 vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrp2 rp1 vg rp2 vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrp3 rp2 vg rp3 vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrp4 rp3 vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrn1 rn vg rn1 vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrn2 rn1 vg rn2 vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrn3 rn2 vg rn3 vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
xrrn4 rn3 vg vcm vcm sky130_fd_pr__pfet_01v8_lvt w={wseg} l=0.35 ad={0.29*wseg} as={0.29*wseg} pd={2*wseg+0.58} ps={2*wseg+0.58}
* Each replica output has 640 um of poly to vcm, which holds it when R_T is off, and 640 um
* to the sensing midpoint. In parallel they load the replica as R16 loads d, scaled by twenty.
xrvp0 rp rvp1 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvp1 rvp1 rvp2 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvp2 rvp2 rvp3 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvp3 rvp3 rvp4 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvp4 rvp4 rvp5 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvp5 rvp5 rvp6 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvp6 rvp6 rvp7 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvp7 rvp7 vcm vss sky130_fd_pr__res_high_po_0p35 l=80
xrsp0 rp rsp1 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsp1 rsp1 rsp2 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsp2 rsp2 rsp3 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsp3 rsp3 rsp4 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsp4 rsp4 rsp5 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsp5 rsp5 rsp6 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsp6 rsp6 rsp7 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsp7 rsp7 rmid vss sky130_fd_pr__res_high_po_0p35 l=80
xrvn0 rn rvn1 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvn1 rvn1 rvn2 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvn2 rvn2 rvn3 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvn3 rvn3 rvn4 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvn4 rvn4 rvn5 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvn5 rvn5 rvn6 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvn6 rvn6 rvn7 vss sky130_fd_pr__res_high_po_0p35 l=80
xrvn7 rvn7 vcm vss sky130_fd_pr__res_high_po_0p35 l=80
xrsn0 rn rsn1 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsn1 rsn1 rsn2 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsn2 rsn2 rsn3 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsn3 rsn3 rsn4 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsn4 rsn4 rsn5 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsn5 rsn5 rsn6 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsn6 rsn6 rsn7 vss sky130_fd_pr__res_high_po_0p35 l=80
xrsn7 rsn7 rmid vss sky130_fd_pr__res_high_po_0p35 l=80

* REPLICA LOAD BIAS
* A diode of the load device carries one tail unit, so each load returns its side's share
* of the replica tail and the outputs sit near vcm with no loop to start up.
xtd prl nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xld prl prl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* STEP AND REFERENCE DIVIDERS
* Each step source is two fingers of its bias master in series, about half a unit.
xisp_0 sp pbias spi vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=1.16 pd=16.58 ps=8.29 $ about 5 uA, sets a 21 mV step
xisp_1 spi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
xisn_0 sn nbias sni vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29
xisn_1 sni nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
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
* common-source stage. The second stage runs at half the mirror diode's current
* density, which leaves the first stage a systematic offset.
xte1 te1 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32 $ long, since the two tails' ratio scales the 66 mV comparison; two units, about 20 uA, slew the gate off the rail at power-up
xte2 te2 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xe1 xl rp te1 vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 320 um2, 0.2 mV of offset a device
xe2 xr rn te1 vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xe3 xl tn te2 vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xe4 xr tp te2 vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xel xl xl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ lvt in weak inversion, keeps xl high enough for the input pair at ss_cold
xer xr xl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
xeo vg xr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ twice xel at about the diode's current, so xr sits 54 mV off xl at ss_cold, a servo offset that the afilt trim takes up
xes_0 vg nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ two 10 uA units, low Vdsat so vg can sit at 0.17 V
xes_1 vg nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xcc vg zc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller compensation
xrz zc xr vss sky130_fd_pr__res_high_po_0p35 l=10 $ moves the right-half-plane zero

.ends shadow
