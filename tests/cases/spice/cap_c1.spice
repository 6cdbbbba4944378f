* small trim array of round sizes, 200 ff units and 0.965 ff of switch junction a unit of width
.subckt cap_c1 p n t0 t1 t2 t3 vss

* fixed part, 800 ff each
xcfixp p n sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcfixn n p sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* bit 0
xc0p p b0p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs0p b0p t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xc0n b0n n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs0n b0n t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3 ps=3

* bit 1
xc1p0 p b1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1p1 p b1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1p b1p t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=1 as=1 pd=6 ps=6
xc1n0 n b1n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1n1 n b1n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xs1n b1n t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=1 as=1 pd=6 ps=6

* bit 2, two mims of two units a side
xc2p p b2p sky130_fd_pr__cap_mim_m3_1 w=19.85 l=9.85
xc2p1 p b2p sky130_fd_pr__cap_mim_m3_1 w=19.85 l=9.85
xs2p b2p t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=2 as=2 pd=12 ps=12
xc2n n b2n sky130_fd_pr__cap_mim_m3_1 w=19.85 l=9.85
xc2n1 n b2n sky130_fd_pr__cap_mim_m3_1 w=19.85 l=9.85
xs2n b2n t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=2 as=2 pd=12 ps=12

* bit 3, two mims of four units a side
xc3p p b3p sky130_fd_pr__cap_mim_m3_1 w=39.85 l=9.85
xc3p1 p b3p sky130_fd_pr__cap_mim_m3_1 w=39.85 l=9.85
xs3p b3p t3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=4 as=4 pd=24 ps=24
xc3n n b3n sky130_fd_pr__cap_mim_m3_1 w=39.85 l=9.85
xc3n1 n b3n sky130_fd_pr__cap_mim_m3_1 w=39.85 l=9.85
xs3n b3n t3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=4 as=4 pd=24 ps=24

.ends cap_c1
