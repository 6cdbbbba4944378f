* measures that fail and measures that hold
v1 a 0 pwl(0 0 1m 1)
r1 a 0 1k
.meas tran deckrise when v(a)=2
.meas tran deckhalf when v(a)=0.5
.control
tran 1u 1m
meas tran controlrise when v(a)=2 rise=1
meas tran controlhalf when v(a)=0.5
let negative = -2.5e-3
echo negative = $&negative
.endc
.end
