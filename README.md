# orchard-ladder

orchard-ladder is a trimmable 20 kHz anti-alias filter IP on SKY130. It is a fully differential
third-order Butterworth low-pass, built as the Gm-C leapfrog simulation of a doubly terminated LC
ladder, and it runs from 1.62 to 1.98 V over -40 to 85 C. A self-test mode turns the ladder's
tau, 2 tau loop into an oscillator whose frequency is set by Gm/C. The digital core counts it
against the tester clock, and a short procedure turns that count into the 4-bit code that trims all
three integrating capacitors.

```
             +--------+     +--------+     +--------+
 inp/inn --->| integ1 |---->| integ2 |---->| integ3 |---> outp/outn
  (2 Gm)     |  V2    | V2  |  V3    | V3  |  V4    |
             |  C1    |<----|  C2    |<----|  C3    |
             +--------+ V3  +--------+ V4  +--------+
                 ^  negres (test)  |  comparator (test) ---> osc_out
                 |                 |
  bias (constant gm, vcm)   cap trim t3..t0 (all three)   test_en
```

    C1 dV2/dt = Gm (2 Vin - V2 - V3)
    C2 dV3/dt = Gm (V2 - V4)
    C3 dV4/dt = Gm (V3 - V4)

## Results

RESULTS

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm, driven from 10 kohm |
| outp, outn | output | differential output, 2 pF a side |
| vcm | output | common-mode reference for the driving stage; it carries no current |
| t3, t2, t1, t0 | input | trim code, full-swing logic |
| test_en | input | self-test: high moves the input units and the V4 feedback onto vcm and starts the oscillator |
| osc_out | output | squared V3 in self-test, low otherwise |
| vdd, vss | supply | 1.62 to 1.98 V |

## Set-up

On a fresh machine with the PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, Icarus Verilog and
Python 3 with NumPy:

    make            # builds the gm/ID tables and the counter, then runs the trimmed bench at typical
    make check      # the known-answer tests, then signoff on every configuration in signoff/

`make check` is the test command that CI runs (`.ci/run`). It needs `signoff`, the sign-off command
of this machine, which judges every row of the specification from the project's benches. Its last
line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending` with its reason.

## Files

| Folder | Contents |
|---|---|
| spice/ | leaf blocks, one subcircuit a file, and the levels integ1, integ2, integ3 and orchard_ladder |
| benches/ | ngspice decks and the command benches trimmed, hd3 and psrr |
| ladder/ | prototype, gm/ID tables, capacitor arrays, measurements, test procedure, calibration |
| rtl/ | osc_counter and its d_cosim wrapper |
| signoff/ | configuration, the locked limits, and the pending list |
| tests/ | known-answer tests of the Python |
| doc/ | design review and failure notes |
