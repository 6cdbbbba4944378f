.subckt ladder_core inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out cmo1 pgate1 cmo2 pgate2 cmo3 pgate3 vdd vss

xbias nbias ncas pcas vcm vdd vss bias
xinvert test_en test_enb vdd vss inverter

* wire load estimates of the routes between the drawn integrators and to the test-mode parts, about
* 0.09 ff/um of met3: v2 185 um, v3 280 um and v4 155 um a side
cwire2p v2p vss 16f
cwire2n v2n vss 16f
cwire3p v3p vss 24f
cwire3n v3n vss 24f
cwire4p outp vss 13f
cwire4n outn vss 13f

* test mode moves the input, v2 termination and v4 feedback units onto vcm
xgin1 inp in1p test_enb test_en vdd vss tgate
xgin2 inn in1n test_enb test_en vdd vss tgate
xgin3 vcm in1p test_en test_enb vdd vss tgate
xgin4 vcm in1n test_en test_enb vdd vss tgate
xgfeed1 outp feed4p test_enb test_en vdd vss tgate
xgfeed2 outn feed4n test_enb test_en vdd vss tgate
xgfeed3 vcm feed4p test_en test_enb vdd vss tgate
xgfeed4 vcm feed4n test_en test_enb vdd vss tgate
xgterm1 v2p term2p test_enb test_en vdd vss tgate
xgterm2 v2n term2n test_enb test_en vdd vss tgate
xgterm3 vcm term2p test_en test_enb vdd vss tgate
xgterm4 vcm term2n test_en test_enb vdd vss tgate

xi1 in1p in1n term2p term2n v3p v3n v2p v2n t0 t1 t2 t3 cmo1 pgate1 nbias ncas pcas vcm vdd vss integ1
xi2 v2p v2n feed4p feed4n v3p v3n t0 t1 t2 t3 cmo2 pgate2 nbias ncas pcas vcm vdd vss integ2
xi3 v3p v3n outp outn outp outn t0 t1 t2 t3 cmo3 pgate3 nbias ncas pcas vcm vdd vss integ3

* test-mode loss
* 4 / gm across v2 in place of the termination's 1 / gm. the lighter damping cuts the pull of negres's
* limiting on f_osc and its spread over corners. the loss is the same poly as the bias resistor that
* sets i0, so m moves only with the bias's inversion level. the growth bench read m of 1.79 to 1.87 at
* tt, ss_cold and ff_hot, and 1.60 to 2.03 at the four crossings, nominal and five mismatch samples each
* (make crossings-mismatch, the three integrators extracted)
* 2 x 6 x 560 um (6.72 mohm at tt). a switch at each end leaves none of the string on v2 in normal
* mode, where its area capacitance would load v2 as an open rc line
xglossp v2p lossp test_en test_enb vdd vss tgate
xloss1 lossp loss1 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss2 loss1 loss2 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss3 loss2 loss3 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss4 loss3 loss4 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss5 loss4 loss5 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss6 loss5 loss6 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss7 loss6 loss7 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss8 loss7 loss8 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss9 loss8 loss9 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss10 loss9 loss10 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss11 loss10 loss11 vss sky130_fd_pr__res_high_po w=0.35 l=560
xloss12 loss11 lossn vss sky130_fd_pr__res_high_po w=0.35 l=560
xglossn lossn v2n test_en test_enb vdd vss tgate

* test-mode oscillator and its detector
xneg v2p v2n test_en nbias vdd vss negres
xcmp v3p v3n test_en osc_out nbias vdd vss comparator

* kick
* the rising test_en edge steps v2p through 0.1 pf from a buffer on the filter's supply. in normal mode
* the buffer holds the capacitor at vss, so neither the pin nor the supply reaches v2.
xkickbuffer test_enb kick vdd vss inverter
xkick v2p kick sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends ladder_core

* the common-mode loops are opened only by the stability bench, through ladder_core
.subckt orchard_ladder inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out vdd vss
xcore inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out cmo1 cmo1 cmo2 cmo2 cmo3 cmo3 vdd vss ladder_core
.ends orchard_ladder
