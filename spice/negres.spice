.subckt negres outp outn en nbias vdd vss

* cross-coupled pair
* gm/id 25.5 at l 0.5 (nfet_01v8_lvt tt, vds 0.6): 20 na/um, gm/gds 90, so 4 um holds 80 na a side
* in weak inversion, where the pair's conductance follows i0 / (n ut) as the unit's gm does
xpair1 outp outn source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair2 outn outp source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
* copies of the nbias device, one above two in parallel: a 12 um long sink of 2/3 i0 (0.63 i0 simulated),
* which puts m at 1.68 at tt
xtail1 source nbias middle vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail2 middle nbias foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail3 middle nbias foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* enable
* kept short because its drop degenerates the sinks: a 4 um long switch cost 5 % of m
xswitch foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends negres
