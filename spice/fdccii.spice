.subckt fdccii vdd vss y1p y1n y2p y2n y3p y3n y4p y4n xp xn zp zn nbias pbias ctrl

* INPUT PAIRS
* A pair adds to x when its positive gate pulls on fa. Y3 is two unit pairs.
xm1p fa y1p t1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Vov near 0.15 V for 50 mV peaks, lvt for vcm headroom
xm1n fb y1n t1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 15 uA, 1.5 nbias units

xm2p fb y2p t2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2n fa y2n t2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xm3ap fb y3p t3a vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3an fa y3n t3a vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3a t3a nbias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3bp fb y3p t3b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3bn fa y3n t3b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3b t3b nbias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xm4p fa y4p t4 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4n fb y4n t4 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 t4 nbias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xmfp fb xp tf vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feedback pair, same unit as the inputs
xmfn fa xn tf vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtf tf nbias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* FOLDED CASCODE
* The fixed folding share is mirrored from nbias, so it tracks the tails over
* corners and the cmfb needs only a small trim range. The master sits under a
* copy of the cascode to give it the same drop as the folding sources.
xfm fm nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA reference
xfmc fm vcasc fmx vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cascode density at half the current
xfmd fmx fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ master, same L as the folding sources
xsa fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=41 L=0.5 ad=11.89 as=11.89 pd=82.58 ps=82.58  $ 75 uA, short L keeps the folding node light
xsb fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=41 L=0.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
xca fa ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.2 uA fast cmfb share, small for phase margin
xcb fb ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The slow cmfb share sees ctrl through 1 MOhm into its own gate capacitance.
* It raises the loop gain below 1 MHz and is gone by the crossover, so the
* common mode stays near vcm without losing phase margin.
xrslow ctrl ctrlslow vss sky130_fd_pr__res_high_po_0p35 l=1000
xcsa fa ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 10 uA, twice the cmfb diode
xcsb fb ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xka oa vcasc fa vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ minimum L, gm sets the folding pole
xkb ob vcasc fb vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xba oa nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 40 uA, 4 nbias units
xbb ob nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* COMPENSATION
* Bridging oa and ob loads only the differential loop, so the common-mode loop keeps its speed.
xcomp oa ob sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 9 fF, under 1 dB of closed-loop peaking at ff_cold

* CASCODE BIAS
xvc vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ weak diode, vcasc about 0.9 V under vdd
xvcs vcasc nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one nbias unit

* OUTPUT FOLLOWERS
xfp xp ob dp xp sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ well on the source, lvt so ob stays above 0.4 V
xfn xn oa dn xn sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xip xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 60 uA, 6 pbias units
xin xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Z COPIES
* z carries a quarter of the x current to keep the budget.
xdp dp dp vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide so the follower keeps its drop
xdn dn dn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xzmp zp dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ quarter of the diode
xzmn zn dn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzsp zp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ cancels the quarter of the follower bias
xzsn zn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends fdccii
