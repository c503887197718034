.subckt bias vdd vss ibias vcm nbias pbias

* NMOS AND PMOS REFERENCES
xnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=5 $ RC filter for the shared gate line
xnc nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpm pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SUPPLY DIVIDER
* Twelve of nineteen equal segments, so vcm is 0.632 of vdd.
xdv0 vdd dv1 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv1 dv1 dv2 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv2 dv2 dv3 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv3 dv3 dv4 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv4 dv4 dv5 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv5 dv5 dv6 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv6 dv6 vref vss sky130_fd_pr__res_high_po_0p35 l=20
xdv7 vref dv8 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv8 dv8 dv9 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv9 dv9 dv10 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv10 dv10 dv11 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv11 dv11 dv12 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv12 dv12 dv13 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv13 dv13 dv14 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv14 dv14 dv15 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv15 dv15 dv16 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv16 dv16 dv17 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv17 dv17 dv18 vss sky130_fd_pr__res_high_po_0p35 l=20
xdv18 dv18 vss vss sky130_fd_pr__res_high_po_0p35 l=20
xvf vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ERROR AMPLIFIER
xat at nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA, so the buffer loop crosses far under the flipped follower
* Each input is two 5 um fingers, drawn common-centroid.
xa1_0 al vcm at vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa1_1 al vcm at vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa2_0 ar vref at vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa2_1 ar vref at vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xal_0 al al vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 um in two fingers, wide for headroom at 1.62 V
xal_1 al al vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xar_0 ar ar vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xar_1 ar ar vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xao_0 go ar vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xao_1 go ar vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xaf_0 am al vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xaf_1 am al vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xam am am vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xas go am vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgc go vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole

* FLIPPED VOLTAGE FOLLOWER
xf1 fx go vcm vcm sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold keeps go above vss, own well at vcm
xfb fx nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2 vcm fx vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sources the load current
xfs1 vcm nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standing sink, sets the sink capability
xfs2 vcm nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfs3 vcm nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The kit's MIM generator stops at 30 um, so the two large capacitors are arrays of
* equal units with the area of the single plates they replace (45 um and 63 um square).
xvc_0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 $ about 4 pF, holds vcm above the follower bandwidth
xvc_1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xvc_2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xvc_3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
* The follower output turns inductive near 60 MHz and rings with the
* decoupling, so a series RC damps it.
xvr vcm vdmp vss sky130_fd_pr__res_high_po_1p41 l=1.5
xvd_0 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvd_1 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvd_2 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvd_3 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvd_4 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvd_5 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvd_6 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvd_7 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xvd_8 vdmp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

.ends bias
