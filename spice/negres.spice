.subckt negres outp outn en nbias vdd vss

* cross-coupled pair
* l 4 as the bias core's device, at gm/id 25 (nfet_01v8_lvt tt, 19 na/um), near the core's 22.6. the
* pair's gm then follows the constant-gm bias's 1 / r over temperature, as the loss does. at l 0.5 and
* 5 na/um, in weak inversion, it fell with 1 / ut while i0 barely rose, and m lost 17 % from -40 to 85 c
xpair1 outp outn source vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpair2 outn outp source vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* tail
* five copies of the nbias device in series, an 80 um long sink of i0 / 5, which puts m near 1.9
* against the 6.72 mohm loss
xtail1 source nbias tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail1 nbias tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail2 nbias tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tail3 nbias tail4 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tail4 nbias foot vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
* kept short because its drop degenerates the sinks
xswitch foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends negres
