* integ1 alone: phase of its differential output V2 from V3 at 20 kHz, code 8, loaded as in the filter
.include spice/gm_unit.spice
.include spice/cmfb.spice
.include spice/bias.spice
.include spice/negres.spice
.include spice/tgate.spice
.include spice/inverter.spice
.param vdd=1.8

vsupply vdd 0 dc {vdd}
xbias nbias ncas pcas vcm vdd 0 bias

* the integrator, its common-mode loop closed as in the filter, the input and termination units on vcm
xdut inp inn termp termn v3p v3n v2p v2n t0 t1 t2 t3 cmo cmo nbias ncas pcas vcm vdd 0 integ1
ecommon common 0 vcm 0 1
rholdp common inp 10k
rholdn common inn 10k
rtermp common termp 10k
rtermn common termn 10k

* V3 driven differentially from 10 kohm around vcm
vdrivep sourcep common dc 0 ac 0.5
vdriven sourcen common dc 0 ac 0.5 180
rdrivep sourcep v3p 10k
rdriven sourcen v3n 10k

* code 8 through 1 kohm pins, test mode off
rtrim0 0 t0 1k
rtrim1 0 t1 1k
rtrim2 0 t2 1k
rtrim3 vdd t3 1k
rtest 0 test_en 1k
xinvert test_en test_enb vdd 0 inverter

* V2's other loads in the filter: integ2's V2 input unit, with its outputs at vcm and its load gates from
* a cmfb of its own, the termination's gates, negres, the loss string behind its end gates and the kick
xnext2 v2p v2n nextp nextn nextgate nbias ncas pcas vdd 0 gm_unit
vnextp nextp common dc 0
vnextn nextn common dc 0
xnextcm nextp nextn vcm nextgate nbias vdd 0 cmfb
xgterm1 v2p term2p test_enb test_en vdd 0 tgate
xgterm2 v2n term2n test_enb test_en vdd 0 tgate
xgterm3 vcm term2p test_en test_enb vdd 0 tgate
xgterm4 vcm term2n test_en test_enb vdd 0 tgate
xneg v2p v2n test_en nbias vdd 0 negres
xglossp v2p lossp test_en test_enb vdd 0 tgate
xloss1 lossp loss1 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss2 loss1 loss2 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss3 loss2 loss3 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss4 loss3 loss4 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss5 loss4 loss5 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss6 loss5 loss6 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss7 loss6 loss7 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss8 loss7 loss8 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss9 loss8 loss9 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss10 loss9 loss10 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss11 loss10 loss11 0 sky130_fd_pr__res_high_po w=0.35 l=560
xloss12 loss11 lossn 0 sky130_fd_pr__res_high_po w=0.35 l=560
xglossn lossn v2n test_en test_enb vdd 0 tgate
xkickbuffer test_enb kick vdd 0 inverter
xkick v2p kick sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* the feedback unit is crossed (xfeed v3n v3p), so its own input is v3n - v3p
.control
ac dec 50 1k 100k
let transfer = (v(v2p) - v(v2n)) / (v(v3n) - v(v3p))
let phase_error = 180 / pi * cph(transfer) + 90
let magnitude = mag(transfer)
meas ac phase_error_deg find phase_error at=20k
meas ac gain_at_20k find magnitude at=20k
.endc
.end
