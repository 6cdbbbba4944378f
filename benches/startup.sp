* start-up from a 100 us supply ramp
.include spice/orchard_ladder.spice
.param vdd=1.8

vsupply vdd 0 pwl(0 0 100u {vdd})
xdut inp inn outp outn vcm t0 t1 t2 t3 test_en osc_out vdd 0 orchard_ladder

* inputs from 10 kohm around vcm, 2 pf loads
ecommon common 0 vcm 0 1
rinp common inp 10k
rinn common inn 10k
cloadp outp 0 2p
cloadn outn 0 2p

* code 8 on the trim pins, which follow the supply
etrim trimdrive 0 vdd 0 1
rtrim3 trimdrive t3 1k
rtrim0 0 t0 1k
rtrim1 0 t1 1k
rtrim2 0 t2 1k
rtest 0 test_en 1k

.control
save vdd vsupply#branch vcm outp outn xdut.xcore.v2p xdut.xcore.v2n xdut.xcore.v3p xdut.xcore.v3n
tran 0.1u 400u 0 0.2u uic
let supply_current = -i(vsupply)
wrdata startup.txt v(vdd) supply_current v(vcm) 0.5*(v(outp)+v(outn)) 0.5*(v(xdut.xcore.v2p)+v(xdut.xcore.v2n)) 0.5*(v(xdut.xcore.v3p)+v(xdut.xcore.v3n))
.endc
.end
