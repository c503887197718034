.subckt capacitors vss bpp bpn lpp lpn kick

* INTEGRATING CAPACITORS
* Four units of 11 x 11 um make each 1 pF (2 fF/um2 and 0.19 fF/um of edge), so the
* four capacitors can share one common-centroid array. Every bottom plate is at vss.
xcbpp bpp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=4
xcbpn bpn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=4
xclpp lpp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=4
xclpn lpn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=4

* KICK
* The top plate is on bpp and its copy on bpn goes to vss, so both sides see the same
* top-plate load in either mode.
xkick bpp kick sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ 15 fF
xkdummy bpn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.ends capacitors
