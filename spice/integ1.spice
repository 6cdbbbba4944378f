.subckt integ1 inp inn termp termn v3p v3n outp outn t0 t1 t2 t3 cmo pgate nbias ncas pcas vcm vdd vss

* input, twice the unit
xin1 inp inn outp outn pgate nbias ncas pcas vdd vss gm_unit
xin2 inp inn outp outn pgate nbias ncas pcas vdd vss gm_unit

* termination and feedback from v3, crossed
xterm termn termp outp outn pgate nbias ncas pcas vdd vss gm_unit
xfeed v3n v3p outp outn pgate nbias ncas pcas vdd vss gm_unit

xcmfb outp outn vcm cmo nbias vdd vss cmfb
xcap outp outn t0 t1 t2 t3 vss cap_c1

.ends integ1
