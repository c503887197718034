* two-level circuit for the headroom device list
.subckt pair vdd vss inp inn outp outn tail
xa outn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58  $ continued on the next line
xb outp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr outp outn vss sky130_fd_pr__res_high_po_0p35 l=5
cw outp vss 2f
.ends pair

.subckt shadow vdd vss in out vg en rlen=4
xrtp0 out vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns1 out in out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw out en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt top vdd vss inp inn outp outn en params: k=1
xdrv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xpair vdd vss inp inn outp outn t pair
xtail t bias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XShadow vdd vss outp sh bias enb shadow rlen=8
xbiasdiode bias bias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends top

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
