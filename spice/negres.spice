.subckt negres outp outn en nbias vdd vss

* cross-coupled pair
* weak inversion (nfet_01v8_lvt at 5 na/um, l 0.5), where the pair's conductance follows i0 / (n ut) and
* so tracks the test-mode loss resistor through the constant-gm bias
xpair1 outp outn source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair2 outn outp source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
* six copies of the nbias device in series, a 96 um long sink of i0 / 6, which puts m near 1.8 against
* the 6.72 mohm loss
xtail1 source nbias tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail1 nbias tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail2 nbias tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tail3 nbias tail4 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tail4 nbias tail5 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 tail5 nbias foot vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
* kept short because its drop degenerates the sinks
xswitch foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends negres
