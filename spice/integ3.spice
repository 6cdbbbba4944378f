.subckt integ3 v3p v3n termp termn outp outn t0 t1 t2 t3 cmo pgate nbias ncas pcas vcm vdd vss

xfrom3 v3p v3n outp outn pgate nbias ncas pcas vdd vss gm_unit
* termination, crossed
xterm termn termp outp outn pgate nbias ncas pcas vdd vss gm_unit

xcmfb outp outn vcm cmo nbias vdd vss cmfb
xcap outp outn t0 t1 t2 t3 vss cap_c3

.ends integ3
