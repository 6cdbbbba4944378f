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

The figures below are from one `signoff run signoff/filter.toml` (signoff 1.6c, 2026-12-24), as
`make check` runs it in CI. They come from the schematic, with every block as transistors and no
layout extracted yet. Each corner (tt, ss_cold, ff_hot) is taken after its own self-test trim, and
supply rejection over ten fixed-seed mismatch samples at typical. The project's own rows follow the
specification's, and rows whose part is not built yet stand in `signoff/pending`.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| least gain from DC to 18 kHz | at least -1 dB | -0.55591 | tt | -0.55591 to -0.46933 |
| greatest gain from DC to 18 kHz | at most 0.5 dB | -0.0068046 | ss_cold | -0.0090133 to -0.0068046 |
| gain at 120 kHz | at most -38 dB | -40.076 | ss_cold | -41.077 to -40.076 |
| trimmed -1 dB frequency at typical | at least 19.4, at most 20.6 kHz | 20.014 | tt | 20.014 to 20.014 |
| trimmed -1 dB frequency | at least 19, at most 21 kHz | 20.617 | ss_cold | 20.014 to 20.617 |
| differential output noise from 100 Hz to 100 kHz, estimated from .noise | at most 160 uVrms | 93.269 | ff_hot | 86.653 to 93.269 |
| differential output noise, stretch | at most 120 uVrms | 93.269 | ff_hot | 86.653 to 93.269 |
| HD3 at 2 kHz, 200 mVpp differential input | at most -36 dBc | -65.274 | tt | -65.274 to -65.274 |
| supply ripple to differential output at 1 kHz | at least 40 dB | 72.311 | tt sample 1 | 72.311 to 92.272 |
| supply ripple to differential output at 100 kHz | at least 40 dB | 68.33 | tt sample 7 | 68.33 to 84.234 |
| supply ripple at 100 kHz, stretch | at least 50 dB | 68.33 | tt sample 7 | 68.33 to 84.234 |
| test-mode oscillation start after enable | at most 2 ms | 0.047862 | tt | 0.024215 to 0.047862 |
| count-predicted against simulated trimmed -1 dB frequency | at most 3 % | 1.1426 | ss_cold | 0.07752 to 1.1426 |
| supply current, test mode off | at most 20 uA | 7.4999 | tt | 7.4999 to 7.4999 |
| phase margin of each integrator's common-mode loop | at least 60 deg | 79.54 | ff_hot | 79.54 to 93.346 |
| bias and output common mode settled after a 100 us supply ramp | at most 100 us | 29.7 | ss_cold | 0 to 29.7 |
| model against transistors, trimmed -1 dB frequency | at most 3 % | not built yet | | |
| failures of the counter's self-checking bench | at most 0  | not built yet | | |
| outputs unknown after reset in Icarus | at most 0  | not built yet | | |
| routing violations of the counter's layout | at most 0  | not built yet | | |
| setup slack at the slow corner with 5 % derate | at least 0 ns | not built yet | | |
| hold slack at the fast corner with 5 % derate | at least 0 ns | not built yet | | |
| negative-conductance ratio M of the self-test loop, from its growth | at least 1.5  | 1.6045 | ff_hot | 1.6045 to 1.8129 |
| count moved by 60 mV DC and 10 mV at 16 kHz on the input during the self-test | at most 1 % | 0 | tt | 0 to 0 |
| Gm over the summed output conductance at V2 | at least 46 dB | 60.097 | ff_hot | 60.097 to 60.648 |
| Gm over the summed output conductance at V3 | at least 46 dB | 65.043 | ff_hot | 65.043 to 66.073 |
| Gm over the summed output conductance at V4 | at least 46 dB | 65.043 | ff_hot | 65.043 to 66.073 |
| phase of the unit's Gm at 20 kHz | at least -0.3, at most 0.3 deg | -0.022992 | ff_hot | -0.022992 to -0.019304 |
| peak of V2 over the input, code 8 | no limit  | 1.5778 | tt | 1.5705 to 1.5832 |
| peak of V3 over the input, code 8 | no limit  | 1.1606 | tt | 1.1516 to 1.1714 |
| peak of V4 over the input, code 8 | no limit  | 0.99916 | tt | 0.99847 to 0.99921 |

In that run the self-test counted 1030 tester-clock cycles at tt, 1253 at ss_cold and 823 at
ff_hot, and the procedure picked codes 6, 2 and 11. The trimmed edges were 20.01, 20.62 and
20.04 kHz.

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
