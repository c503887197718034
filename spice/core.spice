.subckt core vdd vss inp inn hpp hpn bpp bpn lpp lpn vcm nbias pbias ntune cal calb kick

* INPUT SWITCHES
xsip inp cal y1p vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair conducts at vcm down to 1.62 V
xsin y1p calb inp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsjp inn cal y1n vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsjn y1n calb inn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscp y1p calb vcm vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscn y1p cal vcm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdp y1n calb vcm vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdn y1n cal vcm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SUMMING FOLLOWER
* z is unused in voltage mode and returns to vcm
xsum vdd vss y1p y1n lpp lpn bpp bpn dp dn hpp hpn vcm vcm nbias pbias ctrlhp fdccii
xcmhp vdd vss hpp hpn vcm nbias ctrlhp cmfb_hp

* INTEGRATORS
xbp vdd vss hpp hpn bpp bpn ntune ctrlbp ota
xcmbp vdd vss bpp bpn vcm ntune ctrlbp cmfb
xlp vdd vss bpp bpn lpp lpn ntune ctrllp ota
xcmlp vdd vss lpp lpn vcm ntune ctrllp cmfb

xcaps vss bpp bpn lpp lpn kick capacitors

* SHADOW FEEDBACK
* afilt, the shadow's default of 1.13, is trimmed for Q = 1.00 at typical, so it takes up
* the follower's lag, the integrators' losses and the replica's tracking as well as the
* shadow's own gain.
xshadow vdd vss bpp bpn dp dn vcm nbias pbias cal calb shadow

.ends core
