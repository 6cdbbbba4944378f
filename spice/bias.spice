.subckt bias nbias ncas pcas vcm vdd vss

* core, k = 8
* the pair's w/l at i0, so the core sits at the pair's inversion level and its gm follows 1/r
* as the pair's does. four times the pair's area halves the core offset (core current sd 2.5 %
* over 20 mismatch samples at tt). gm/id 22.6 at l 4 (nfet_01v8_lvt tt): 48 na/um, gm/gds 111
xcore core_drain core_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* eight copies of the core device, 6 na/um each: gm/id 26 at l 4
xratio0 ratio_drain core_gate ratio_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xratio1 ratio_drain core_gate ratio_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xratio2 ratio_drain core_gate ratio_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xratio3 ratio_drain core_gate ratio_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xratio4 ratio_drain core_gate ratio_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xratio5 ratio_drain core_gate ratio_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xratio6 ratio_drain core_gate ratio_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xratio7 ratio_drain core_gate ratio_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 270 um (271 kohm at tt) sets i0 = 250 na at tt
xdegen0 ratio_source degen_mid vss sky130_fd_pr__res_high_po w=0.35 l=135
xdegen1 degen_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=135

* core cascodes
* both core drains are held near 0.22 v from nbias. this keeps the two devices at one drain voltage
* (the constant-gm ratio then holds over temperature) and takes the supply off the ratio side.
* gm/id 20.6 at l 4 (nfet_01v8_lvt tt): 92 na/um, gm/gds 118
xcore_cas core_gate nbias core_drain vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xratio_cas mirror nbias ratio_drain vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pmos mirror
* gm/id 12.4 at l 8 (pfet_01v8 tt): 67 na/um, gm/gds 351, vsg 1.07
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_core feed_core mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_nbias feed_nbias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_vcm feed_vcm mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the gm_unit cascode on pcas, so each mirror output sits at the load's 0.25 v
* gm/id 16 at l 1 (pfet_01v8 tt): 154 na/um, gm/gds 202
xfeed_core_cas core_gate pcas feed_core vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed_nbias_cas nbias pcas feed_nbias vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* at 85 c and 1.62 v ncas comes within 0.26 v of vdd, this cascode leaves saturation and vcm
* follows the supply by up to 64 mv/v there, though its dc level stays right.
xfeed_vcm_cas ncas pcas feed_vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nbias
* the sink device itself at i0: gm/id 10 at l 16 (nfet_01v8 tt). every nbias copy in the filter has this
* size, because copies of another length mirror it 12 % off at ss_cold, and a unit of four times
* the area of w 0.5 l 8 halves the current mismatch between copies
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ncas and vcm
* 1000 um (1.0 mohm) puts ncas 0.25 v above vcm at i0
xshift0 ncas shift1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xshift1 shift1 shift2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xshift2 shift2 shift3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xshift3 shift3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=250
* the gm_unit pair at i0 with its body effect: gm/id 22.5 at l 2 (nfet_01v8_lvt tt): 94 na/um
xreplica_pair vcm vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 2000 um (2.0 mohm) gives 0.5 v at i0 for the tail sink and the swing
xtail0 tail tail1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xtail1 tail1 tail2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xtail2 tail2 tail3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xtail3 tail3 tail4 vss sky130_fd_pr__res_high_po w=0.35 l=250
xtail4 tail4 tail5 vss sky130_fd_pr__res_high_po w=0.35 l=250
xtail5 tail5 tail6 vss sky130_fd_pr__res_high_po w=0.35 l=250
xtail6 tail6 tail7 vss sky130_fd_pr__res_high_po w=0.35 l=250
xtail7 tail7 vss vss sky130_fd_pr__res_high_po w=0.35 l=250

* pcas
* 1000 um (1.0 mohm) gives the load's 0.25 v at i0
xload0 vdd load1 vss sky130_fd_pr__res_high_po w=0.35 l=250
xload1 load1 load2 vss sky130_fd_pr__res_high_po w=0.35 l=250
xload2 load2 load3 vss sky130_fd_pr__res_high_po w=0.35 l=250
xload3 load3 load vss sky130_fd_pr__res_high_po w=0.35 l=250
* the gm_unit pfet cascode at i0, body on vdd as there
xreplica_cas pcas pcas load vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one tail sink on nbias carries i0
xreplica_sink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* the sense node is pulled up while ncas is low and pulled down once nbias is up. once started the
* pull-up sees a vsg of at most 0.77 v over the corners and crossings (ff, -40 c, 1.98 v, res and cap
* low), where it passes 0.2 na, and the kick devices see under 1 mv.
xsense_up sense ncas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a tail sink copy, 250 na against the pull-up's leakage
xsense_down sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the kick pulls pcas low as well as the mirror, because the cascodes block every branch while pcas
* is high. minimum size, since the kick only lasts until nbias and ncas are up.
xkick_mirror mirror sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_pcas pcas sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
