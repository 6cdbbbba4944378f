* node gains, unit phase and state peaks
.include spice/orchard_ladder.spice
.param vdd=1.8

vsupply vdd 0 dc {vdd}
xbias nbias ncas pcas vcm vdd 0 bias

* each integrator alone, one unit driven and every other input held at vcm
ehold hold 0 vcm 0 1
vdrivep drivep hold dc 0 ac 0.5
vdriven driven hold dc 0 ac 0.5 180
xi1 hold hold hold hold drivep driven v2p v2n 0 0 0 vdd c1 c1 nbias ncas pcas vcm vdd 0 integ1
xi2 drivep driven hold hold v3p v3n 0 0 0 vdd c2 c2 nbias ncas pcas vcm vdd 0 integ2
xi3 drivep driven hold hold v4p v4n 0 0 0 vdd c3 c3 nbias ncas pcas vcm vdd 0 integ3
cload4p v4p 0 2p
cload4n v4n 0 2p

* the loads on v2 and v3 that stay in normal mode
xneg v2p v2n 0 nbias vdd 0 negres
xcmp v3p v3n 0 cmpout nbias vdd 0 comparator
* osc_out's load, as in the fixture of the command benches
ccmpout cmpout 0 54f

* one unit with its outputs held at vcm, for the phase of gm
xunit drivep driven heldp heldn unitgate nbias ncas pcas vdd 0 gm_unit
xunitcm heldp heldn vcm unitgate nbias vdd 0 cmfb
vheldp heldp hold dc 0
vheldn heldn hold dc 0

* the whole filter at code 8
xdut inp inn outp outn vcm2 t0 t1 t2 t3 test_en osc_out vdd 0 orchard_ladder
ecommon common 0 vcm2 0 1
vinp sourcep common dc 0 ac 0.5
vinn sourcen common dc 0 ac 0.5 180
rinp sourcep inp 10k
rinn sourcen inn 10k
cloadp outp 0 2p
cloadn outn 0 2p
rtrim0 0 t0 1k
rtrim1 0 t1 1k
rtrim2 0 t2 1k
etrim trimdrive 0 vdd 0 1
rtrim3 trimdrive t3 1k
vtest testdrive 0 dc 0 ac 0
rtest testdrive test_en 1k

.control
ac dec 40 1m 1meg
let node_v2 = db(v(v2p)-v(v2n))
let node_v3 = db(v(v3p)-v(v3n))
let node_v4 = db(v(v4p)-v(v4n))
meas ac node_gain_v2_db find node_v2 at=1m
meas ac node_gain_v3_db find node_v3 at=1m
meas ac node_gain_v4_db find node_v4 at=1m
let gm = (vheldp#branch-vheldn#branch)/2
let gm_phase = 180/pi*ph(gm)
let gm_magnitude = mag(gm)
meas ac gm_at_1k find gm_magnitude at=1k
meas ac gm_phase_deg find gm_phase at=20k
let gain_v2 = mag(v(xdut.xcore.v2p)-v(xdut.xcore.v2n))
let gain_v3 = mag(v(xdut.xcore.v3p)-v(xdut.xcore.v3n))
let gain_v4 = mag(v(outp)-v(outn))
meas ac v2_peak max gain_v2 from=1k to=200k
meas ac v3_peak max gain_v3 from=1k to=200k
meas ac v4_peak max gain_v4 from=1k to=200k
let gm_na = gm_at_1k*1e9
echo gm_na_per_v = $&gm_na

* test_en pin to the output in normal mode, every other source quiet
alter vdrivep ac = 0
alter vdriven ac = 0
alter vinp ac = 0
alter vinn ac = 0
alter vtest ac = 1
ac lin 1 25k 25k
let coupling = db(mag(v(outp)-v(outn))/mag(v(testdrive)))
echo test_pin_coupling_db = $&coupling
.endc
.end
