.subckt ladder_core inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out cmo1 pgate1 cmo2 pgate2 cmo3 pgate3 vdd vss

xbias nbias ncas pcas vcm vdd vss bias
xinvert test_en test_enb vdd vss inverter

* test mode moves the input and v4 feedback units onto vcm
xgin1 inp in1p test_enb test_en vdd vss tgate
xgin2 inn in1n test_enb test_en vdd vss tgate
xgin3 vcm in1p test_en test_enb vdd vss tgate
xgin4 vcm in1n test_en test_enb vdd vss tgate
xgfeed1 outp feed4p test_enb test_en vdd vss tgate
xgfeed2 outn feed4n test_enb test_en vdd vss tgate
xgfeed3 vcm feed4p test_en test_enb vdd vss tgate
xgfeed4 vcm feed4n test_en test_enb vdd vss tgate

* ladder, whose v2 termination stays in test mode as the loss that negres overcomes
xi1 in1p in1n v2p v2n v3p v3n v2p v2n t0 t1 t2 t3 cmo1 pgate1 nbias ncas pcas vcm vdd vss integ1
xi2 v2p v2n feed4p feed4n v3p v3n t0 t1 t2 t3 cmo2 pgate2 nbias ncas pcas vcm vdd vss integ2
xi3 v3p v3n outp outn outp outn t0 t1 t2 t3 cmo3 pgate3 nbias ncas pcas vcm vdd vss integ3

* test-mode oscillator and its detector
xneg v2p v2n test_en nbias vdd vss negres
xcmp v3p v3n test_en osc_out nbias vdd vss comparator

* kick: the rising test_en edge steps v2p, and in normal mode test_en is low and quiet
* 0.1 pf steps v2 by about 20 mv, and the loop grows from there
xkick v2p test_en sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends ladder_core

* the common-mode loops are opened only by the stability bench, through ladder_core
.subckt orchard_ladder inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out vdd vss
xcore inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out cmo1 cmo1 cmo2 cmo2 cmo3 cmo3 vdd vss ladder_core
.ends orchard_ladder
