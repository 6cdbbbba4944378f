.subckt negres outp outn en nbias vdd vss

* cross-coupled pair
* l 4 as the bias core's devices, at 21 na/um (gm/id 24, nfet_01v8_lvt tt), between the core's 48 and
* the ratio devices' 6 na/um, so the pair's gm follows the constant-gm bias's 1 / r over temperature, as
* the loss does. at l 0.5 and 5 na/um (gm/id 27) it fell with 1 / ut, faster than i0 rose: m read 2.07
* to 2.09 at the -40 c crossings and 1.53 to 1.54 at the 85 c ones (make crossings, trimmed bench)
xpair1 outp outn source vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpair2 outn outp source vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* tail
* five copies of the nbias device in series, an 80 um long sink of i0 / 5 (50 na at tt). against the
* 6.72 mohm loss the growth bench read m of 1.82 at tt, 1.79 at ss_cold, 1.87 at ff_hot, and 1.67 to
* 2.00 at the four crossings (all three integrators extracted)
xtail1 source nbias tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail1 nbias tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail2 nbias tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tail3 nbias tail4 vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tail4 nbias foot vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
* kept short because its drop degenerates the sinks
xswitch foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends negres
