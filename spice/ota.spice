.subckt ota vdd vss inp inn outp outn ntune ctrl

* INPUT PAIR
xmp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt W=13 L=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ moderate inversion, short to keep the load on hp small
xmn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt W=13 L=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xrdeg sp sn vss sky130_fd_pr__res_high_po_0p35 l=3.2  $ 4.1 kOhm, twice Rs, gm*Rs = 0.47 at N = 44.5

* TUNED TAILS
xtp sp ntune vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one tuning unit a side
xtn sn ntune vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOADS
* Three quarters of each load copies a tuned replica, so the loads follow the code.
* The cmfb trims the last quarter, which keeps its loop slow against the 1 pF outputs.
xrep rep ntune vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one tuning unit
xrepd rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ replica master
xlp outp rep vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ three quarters of the master
xln outn rep vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xlcp outp ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half the cmfb diode
xlcn outn ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends ota
