* integ2 alone: phase of its differential transfer from V2 at 20 kHz, code 8, loaded by its next stage
.include spice/gm_unit.spice
.include spice/cmfb.spice
.include spice/comparator.spice
.include spice/bias.spice
.param vdd=1.8

vsupply vdd 0 dc {vdd}
xbias nbias ncas pcas vcm vdd 0 bias

* the integrator, its common-mode loop closed as in the filter, V4 held at vcm
xdut v2p v2n v4p v4n v3p v3n t0 t1 t2 t3 cmo cmo nbias ncas pcas vcm vdd 0 integ2
ecommon common 0 vcm 0 1
rholdp common v4p 10k
rholdn common v4n 10k

* V2 driven differentially from 10 kohm around vcm
vdrivep sourcep common dc 0 ac 0.5
vdriven sourcen common dc 0 ac 0.5 180
rdrivep sourcep v2p 10k
rdriven sourcen v2n 10k

* code 8 through 1 kohm pins
rtrim0 0 t0 1k
rtrim1 0 t1 1k
rtrim2 0 t2 1k
rtrim3 vdd t3 1k

* next stage: integ3's input unit, integ1's crossed V3 feedback unit and the comparator, disabled
xnext3 v3p v3n nextp nextn nextgate nbias ncas pcas vdd 0 gm_unit
xnext1 v3n v3p nextp nextn nextgate nbias ncas pcas vdd 0 gm_unit
xcmp v3p v3n en cmpout nbias vdd 0 comparator
ren 0 en 1k
* the units' outputs sit at vcm and their load gates come from a cmfb of their own, as in their integrators
vnextp nextp common dc 0
vnextn nextn common dc 0
xnextcm nextp nextn vcm nextgate nbias vdd 0 cmfb

.control
ac dec 50 1k 100k
let transfer = (v(v3p) - v(v3n)) / (v(v2p) - v(v2n))
let phase_error = 180 / pi * cph(transfer) + 90
let magnitude = mag(transfer)
meas ac phase_error_deg find phase_error at=20k
meas ac gain_at_20k find magnitude at=20k
.endc
.end
