.subckt cmfb outp outn vcm cmo nbias vdd vss

* sensing pairs
* gm/id 13 at l 8 (nfet_01v8_lvt tt): 240 na/um, so 0.5 um for 125 na; moderate inversion keeps the loop gain down
xsensep vdd outp tailp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefp shift vcm tailp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsensen vdd outn tailn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefn shift vcm tailn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tails
* copies of the nbias device, one i0 a pair
xtailp tailp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn tailn nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load diode
* two copies of the gm_unit load carry the reference current and the shift current (2 i0), so every load gets i0
xdiode1 shift cmo vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xdiode2 shift cmo vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* level shift
* the references drain into shift, one nfet vgs above cmo, because cmo falls to about 0.33 v at ss_cold,
* below the sources of the pairs, and a plain diode there leaves the references in triode
* gm/id 13 at l 4 (nfet_01v8 tt): 550 na/um, so 0.5 um for i0; its vgs leaves the diodes 0.3 to 0.5 v of vsd
xshift shift shift cmo vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* copy of the nbias device
xsink cmo nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedforward
* 0.15 pf from each output to cmo bypasses the pairs above the cmo pole, which eight load gates put near 1 mhz
* a capacitor from cmo to a rail only lowers that pole and the phase margin
xfeedp outp cmo sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xfeedn outn cmo sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
.ends cmfb
