* one bit, 200 ff on the p side and 600 ff on the n side, no fixed part
.subckt cap_uneven p n t0 t1 t2 t3 vss
xcp p bp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsp bp t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3 ps=3
xcn n bn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=9.85
xsn bn t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3 ps=3
.ends cap_uneven
