.subckt gm_unit inp inn outp outn pgate nbias ncas pcas vdd vss
* side 1 (inp) drives outn and side 2 (inn) drives outp, so the current into outp is +gm (inp - inn)

* input pair
* gm/id 22 at l 2 (nfet_01v8_lvt tt): 94 na/um, so 2.5 um carries i0 in weak inversion
xpair1 drain1 inp source1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpair2 drain2 inn source2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* degeneration
* 2 x 535 um (1.07 meg at tt) sets gm to 630 na/v together with the pair's 2/gm and body effect
xdegen1 source1 middle vss sky130_fd_pr__res_high_po w=0.35 l=535
xdegen2 middle source2 vss sky130_fd_pr__res_high_po w=0.35 l=535

* tail sinks
* both sinks sit on the resistor's centre tap, so their noise is common mode and cancels. Sinks on
* each source gave 49 % of the unit's thermal noise and 87 % of its flicker at 1 khz.
* copies of the nbias device: gm/id 10 (nfet_01v8 tt). their current mismatch sets most of the
* spread of gm between units
xtail1 middle nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 middle nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos cascodes
* same device and density as the pair: gm/id 22, gm/gds 71 at l 2 (nfet_01v8_lvt tt)
xncas1 outn ncas drain1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xncas2 outp ncas drain2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pmos cascodes
* gm/id 16 at l 1 (pfet_01v8 tt): 154 na/um, gm/gds 200, so 2 um at 125 na/um
xpcas1 outn pcas load1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas2 outp pcas load2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads
* gm/id 8.2 at l 8 (pfet_01v8 tt): 204 na/um, long for flicker noise
* at 0.25 v of vsd the load has only gm/gds 29 at tt, so the pmos cascode carries the output resistance
xload1 load1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xload2 load2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends gm_unit
