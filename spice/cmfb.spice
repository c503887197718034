.subckt cmfb vdd vss sensep sensen vcm tail ctrl
* ctrl is a PMOS diode level. It rises when the sensed common mode is above vcm.

* SENSING
xrsp sensep mid vss sky130_fd_pr__res_high_po_0p35 l=1000  $ 1 MOhm keeps gm*Rout near 30
xrsn sensen mid vss sky130_fd_pr__res_high_po_0p35 l=1000
* The bypass caps make the divider capacitive above a few MHz, so the poly's
* distributed capacitance adds no pole inside the loop bandwidth.
xcsp sensep mid sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcsn sensen mid sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ERROR AMPLIFIER
xmsense dsense mid src vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for headroom above the tail
xmref ctrl vcm src vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail src tail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit of the tail bias
xpsense dsense dsense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ balances the ctrl diode
xpdiode ctrl ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ low-impedance ctrl, mirror master
.ends cmfb
