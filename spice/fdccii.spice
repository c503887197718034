.subckt fdccii vdd vss y1p y1n y2p y2n y3p y3n y4p y4n xp xn zp zn nbias pbias ctrl

* Every finger is written as the device that is drawn, because ngspice picks the kit's
* model bin from the total width of a device with nf.

* INPUT PAIRS
* A pair adds to x when its positive gate pulls on fa. Y3 is two unit pairs. Each side
* is two 1 um units in ABBA order.
xm1p_0 fa y1p t1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ Vov near 0.17 V for 50 mV peaks, lvt for vcm headroom
xm1p_1 fa y1p t1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1n_0 fb y1n t1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1n_1 fb y1n t1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_0 t1 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA, two nbias units at the master's finger width
xt1_1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xm2p_0 fb y2p t2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2p_1 fb y2p t2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n_0 fa y2n t2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n_1 fa y2n t2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_0 t2 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2_1 t2 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xm3ap_0 fb y3p t3a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3ap_1 fb y3p t3a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3an_0 fa y3n t3a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3an_1 fa y3n t3a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3a_0 t3a nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3a_1 t3a nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xm3bp_0 fb y3p t3b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3bp_1 fb y3p t3b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3bn_0 fa y3n t3b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3bn_1 fa y3n t3b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3b_0 t3b nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3b_1 t3b nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The d pair runs on one nbias unit, half the others' tail, and is six units a side so
* that its gm still matches the feedback pair's. Its tail sets where the d path limits, so
* the calibration-mode oscillation settles at a small amplitude against the integrators'
* linear range.
xm4p_0 fa y4p t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ deeper in weak inversion, gm about 4% under the feedback pair's at tt (Q 0.96 before afilt went to 1.13)
xm4p_1 fa y4p t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4p_2 fa y4p t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4p_3 fa y4p t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4p_4 fa y4p t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4p_5 fa y4p t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4n_0 fb y4n t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4n_1 fb y4n t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4n_2 fb y4n t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4n_3 fb y4n t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4n_4 fb y4n t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4n_5 fb y4n t4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4 t4 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, one nbias unit
* The d pair's other nbias unit still reaches fa and fb, through a cross-quad on d whose
* differential currents cancel, so the fold keeps its balance and the cmfb its range.
xb4a fa y4p t4b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ common-mode current only, 2.5 uA each
xb4b fa y4n t4b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4c fb y4p t4b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4d fb y4n t4b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4b t4b nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmfp_0 fb xp tf vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feedback pair, same unit as the inputs
xmfp_1 fb xp tf vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn_0 fa xn tf vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn_1 fa xn tf vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtf_0 tf nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtf_1 tf nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDED CASCODE
* The fixed folding share is mirrored from nbias, so it tracks the tails over
* corners and the cmfb needs only a small trim range. The master sits under a
* copy of the cascode to give it the same drop as the folding sources.
xfm_0 fm nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58  $ 20 uA reference, two nbias units
xfm_1 fm nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xfmc_0 fm vcasc fmx vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58  $ cascode density at half the current
xfmc_1 fm vcasc fmx vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58
xfmd_0 fmx fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=0.725 as=1.45 pd=5.29 ps=10.58  $ master, same fingers as the folding sources
xfmd_1 fmx fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=0.725 as=1.45 pd=5.29 ps=10.58
xsa_0 fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 80 uA, four times the master, short L keeps the folding node light
xsa_1 fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsa_2 fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsa_3 fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsa_4 fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsa_5 fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsa_6 fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsa_7 fa fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb_0 fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb_1 fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb_2 fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb_3 fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb_4 fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb_5 fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb_6 fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsb_7 fb fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xca fa ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.5 uA fast cmfb share, one finger of the cmfb diode
xcb fb ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The slow cmfb share sees ctrl through 1 MOhm into its own gate capacitance.
* It raises the loop gain below 1 MHz and is gone by the crossover, so the
* common mode stays near vcm without losing phase margin.
xrslow ctrl ctrlslow vss sky130_fd_pr__res_high_po_0p35 l=1000
xcsa_00 fa ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA, twice the cmfb diode
xcsa_01 fa ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsa_10 fa ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsa_11 fa ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsb_00 fb ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsb_01 fb ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsb_10 fb ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcsb_11 fb ctrlslow vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xka_0_0 oa vcasc fa vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58  $ minimum L, gm sets the folding pole
xka_0_1 oa vcasc fa vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58
xka_1_0 oa vcasc fa vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58
xka_1_1 oa vcasc fa vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58
xkb_0_0 ob vcasc fb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58
xkb_0_1 ob vcasc fb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58
xkb_1_0 ob vcasc fb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58
xkb_1_1 ob vcasc fb vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=0.58 as=1.16 pd=4.29 ps=8.58
xba_0_0 oa nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58  $ 40 uA, four nbias units
xba_0_1 oa nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xba_1_0 oa nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xba_1_1 oa nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xbb_0_0 ob nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xbb_0_1 ob nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xbb_1_0 ob nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58
xbb_1_1 ob nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=0.58 as=1.16 pd=4.29 ps=8.58

* COMPENSATION
* Bridging oa and ob loads only the differential loop, so the common-mode loop keeps its speed.
xcomp oa ob sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 14 fF, 50 degrees of follower loop margin at ff_cold with the 20 uA tails (45 with 9 fF)

* CASCODE BIAS
xvc vcasc vcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ weak diode, vcasc about 0.9 V under vdd
xvcs vcasc nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one nbias unit

* OUTPUT FOLLOWERS
xfp_0 dp ob xp xp sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58  $ well on the source, lvt so ob stays above 0.4 V
xfp_1 dp ob xp xp sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=0.725 as=0.725 pd=5.29 ps=5.29
xfp_2 dp ob xp xp sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=0.725 as=0.725 pd=5.29 ps=5.29
xfp_3 dp ob xp xp sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58
xfn_0 dn oa xn xn sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58
xfn_1 dn oa xn xn sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=0.725 as=0.725 pd=5.29 ps=5.29
xfn_2 dn oa xn xn sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=0.725 as=0.725 pd=5.29 ps=5.29
xfn_3 dn oa xn xn sky130_fd_pr__pfet_01v8_lvt W=5 L=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58
xip_0 xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=2.32 pd=8.29 ps=16.58  $ 60 uA, six pbias units
xip_1 xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xip_2 xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xip_3 xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xip_4 xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xip_5 xp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
xin_0 xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=2.32 pd=8.29 ps=16.58
xin_1 xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xin_2 xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xin_3 xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xin_4 xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xin_5 xn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=2.32 pd=8.29 ps=16.58

* Z COPIES
* z carries a sixth of the x current, the least that whole fingers of the pbias master allow.
xdp_0 dp dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58  $ wide so the follower keeps its drop
xdp_1 dp dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdp_2 dp dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdp_3 dp dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdp_4 dp dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdp_5 dp dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdn_0 dn dn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xdn_1 dn dn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdn_2 dn dn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdn_3 dn dn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdn_4 dn dn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29
xdn_5 dn dn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=0.58 as=1.16 pd=4.29 ps=8.58
xzmp zp dp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one finger of the six in the diode
xzmn zn dn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzsp zp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ cancels the sixth of the follower bias
xzsn zn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends fdccii
