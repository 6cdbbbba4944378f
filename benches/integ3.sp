* integ3 alone: phase of its differential output V4 from V3 at 20 kHz, code 8, loaded by 2 pF a side and its next stage
.include spice/gm_unit.spice
.include spice/cmfb.spice
.include spice/bias.spice
.include spice/tgate.spice
.include spice/inverter.spice
.param vdd=1.8

vsupply vdd 0 dc {vdd}
xbias nbias ncas pcas vcm vdd 0 bias

* the integrator, its common-mode loop closed as in the filter, the termination unit on vcm
xdut v3p v3n termp termn v4p v4n t0 t1 t2 t3 cmo cmo nbias ncas pcas vcm vdd 0 integ3
ecommon common 0 vcm 0 1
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

* the filter's output load, and integ2's crossed V4 feedback unit behind its test-mode gates, with its
* outputs at vcm and its load gates from a cmfb of its own
cloadp v4p 0 2p
cloadn v4n 0 2p
xgfeed1 v4p feed4p test_enb test_en vdd 0 tgate
xgfeed2 v4n feed4n test_enb test_en vdd 0 tgate
xgfeed3 vcm feed4p test_en test_enb vdd 0 tgate
xgfeed4 vcm feed4n test_en test_enb vdd 0 tgate
xnext2 feed4n feed4p nextp nextn nextgate nbias ncas pcas vdd 0 gm_unit
vnextp nextp common dc 0
vnextn nextn common dc 0
xnextcm nextp nextn vcm nextgate nbias vdd 0 cmfb

.control
ac dec 50 1k 100k
let transfer = (v(v4p) - v(v4n)) / (v(v3p) - v(v3n))
let phase_error = 180 / pi * cph(transfer) + 90
let magnitude = mag(transfer)
meas ac phase_error_deg find phase_error at=20k
meas ac gain_at_20k find magnitude at=20k
.endc
.end
