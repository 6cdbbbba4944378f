.subckt integ2 v2p v2n v4p v4n outp outn t0 t1 t2 t3 cmo pgate nbias ncas pcas vcm vdd vss

xfrom2 v2p v2n outp outn pgate nbias ncas pcas vdd vss gm_unit
* feedback from v4, crossed
xfrom4 v4n v4p outp outn pgate nbias ncas pcas vdd vss gm_unit

xcmfb outp outn vcm cmo nbias vdd vss cmfb
xcap outp outn t0 t1 t2 t3 vss cap_c2
.ends integ2
