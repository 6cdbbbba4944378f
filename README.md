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
                 ^                 |
   test mode:    |                 +--> comparator ---> osc_out
   negres and a 4/Gm loss on V2, kick from test_en's buffer
   normal mode:  both switched off, kick held at vss

  bias (constant gm, vcm)   cap trim t3..t0 (all three)   test_en
```

    C1 dV2/dt = Gm (2 Vin - V2 - V3)
    C2 dV3/dt = Gm (V2 - V4)
    C3 dV4/dt = Gm (V3 - V4)

## Results

The figures below are from one `signoff run signoff/filter.toml` (signoff 1.6c, 2026-12-24), as
`make check` ran it in CI on a clean clone, which ended in SIGNOFF PASS for both configurations. Every
analog bench simulated integ2 as extracted from its layout, with every other block as transistors from
its schematic (integ1, integ3 and the top level with estimated wire loads), although signoff's table
labels these rows "on the schematic". Each corner (tt, ss_cold, ff_hot) and each of its five
fixed-seed mismatch samples is taken after its own self-test trim. HD3 is taken at typical only, and
supply rejection over ten fixed-seed mismatch samples at typical. The model rows compare the model, fed
from block simulations at the same corner, with the transistors' trimmed response. The counter's rows come from
its Icarus benches and the routed layout of the stock OpenROAD flow. The project's own rows follow the
specification's. signoff/pending is empty.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| least gain from DC to 18 kHz | at least -1 dB | -0.57097 | tt | -0.57097 to -0.47859 |
| greatest gain from DC to 18 kHz | at most 0.5 dB | -0.0075194 | ss_cold | -0.0094131 to -0.0075194 |
| gain at 120 kHz | at most -38 dB | -40.363 | ss_cold | -41.294 to -40.363 |
| trimmed -1 dB frequency at typical | at least 19.4, at most 20.6 kHz | 19.914 | tt | 19.914 |
| trimmed -1 dB frequency | at least 19, at most 21 kHz | 20.52 | ss_cold | 19.914 to 20.52 |
| differential output noise from 100 Hz to 100 kHz, estimated from .noise | at most 160 uVrms | 93.247 | ff_hot | 86.647 to 93.247 |
| differential output noise, stretch | at most 120 uVrms | 93.247 | ff_hot | 86.647 to 93.247 |
| HD3 at 2 kHz, 200 mVpp differential input | at most -36 dBc | -65.18 | tt | -65.18 |
| supply ripple to differential output at 1 kHz | at least 40 dB | 72.752 | tt sample 9 | 72.752 to 97.74 |
| supply ripple to differential output at 100 kHz | at least 40 dB | 64.077 | tt sample 8 | 64.077 to 80.839 |
| supply ripple at 100 kHz, stretch | at least 50 dB | 64.077 | tt sample 8 | 64.077 to 80.839 |
| test-mode oscillation start after enable | at most 2 ms | 0.32766 | tt | 0.28807 to 0.32766 |
| count-predicted against simulated trimmed -1 dB frequency | at most 3 % | 0.66563 | ss_cold | 0.12796 to 0.66563 |
| test-mode oscillation start after enable, every mismatch sample | at most 2 ms | 0.37134 | ss_cold sample 3 | 0.27055 to 0.37134 |
| count-predicted against simulated trimmed -1 dB frequency, every mismatch sample | at most 3 % | 1.2452 | ss_cold sample 3 | 0.0025888 to 1.2452 |
| trimmed -1 dB frequency, every mismatch sample | at least 19, at most 21 kHz | 20.667 | ss_cold sample 1 | 19.776 to 20.667 |
| supply current, test mode off | at most 20 uA | 7.4795 | tt | 7.4795 |
| phase margin of each integrator's common-mode loop | at least 60 deg | 86.868 | ff_hot | 86.868 to 96.067 |
| bias and output common mode settled after a 100 us supply ramp | at most 100 us | 46.3 | ss_cold | 0.06 to 46.3 |
| model against transistors, trimmed -1 dB frequency | at most 3 % | 0.015591 | tt | 0.013384 to 0.015591 |
| failures of the counter's self-checking bench | at most 0 | 0 | tt | 0 |
| outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 |
| routing violations of the counter's layout | at most 0 | 0 | tt | 0 |
| setup slack at the slow corner with 5 % derate | at least 0 ns | 4.388 | tt | 4.388 |
| hold slack at the fast corner with 5 % derate | at least 0 ns | 0.1522 | tt | 0.1522 |
| negative-conductance ratio M of the self-test loop, from its growth | at least 1.5 | 1.695 | ff_hot | 1.695 to 1.8239 |
| negative-conductance ratio M of the self-test loop, from its growth, every mismatch sample | at least 1.5 | 1.6233 | ff_hot sample 3 | 1.6233 to 1.8498 |
| count moved by 60 mV DC and 10 mV at 16 kHz on the input during the self-test | at most 1 % | 0.082169 | ss_cold | 0 to 0.082169 |
| Gm over the summed output conductance at V2 | at least 46 dB | 60.724 | ff_hot | 60.724 to 60.85 |
| Gm over the summed output conductance at V3 | at least 46 dB | 63.657 | ff_hot | 63.657 to 64.37 |
| Gm over the summed output conductance at V4 | at least 46 dB | 65.103 | ff_hot | 65.103 to 66.06 |
| phase of the unit's Gm at 20 kHz | at least -0.3, at most 0.3 deg | -0.023069 | ff_hot | -0.023069 to -0.019531 |
| peak of V2 over the input, code 8 | no limit | 1.5695 | tt | 1.5624 to 1.5763 |
| peak of V3 over the input, code 8 | no limit | 1.1599 | tt | 1.1512 to 1.1703 |
| peak of V4 over the input, code 8 | no limit | 0.99909 | tt | 0.99865 to 0.99914 |
| differential output noise from 100 Hz to 100 kHz, from the model | at most 160 uVrms | 93.167 | ff_hot | 86.247 to 93.167 |
| trimmed -1 dB frequency, from the model | at least 19, at most 21 kHz | 20.523 | ss_cold | 19.917 to 20.523 |

In that run the self-test counted 1007 tester-clock cycles at tt, 1217 at ss_cold and 808 at
ff_hot, and the procedure picked codes 6, 2 and 11. Over the five mismatch samples at each corner the
count error (predicted less simulated edge) had a mean of -0.28 %, -0.96 % and +0.09 % and a sigma of
0.21 %, 0.32 % and 0.22 %; over 20 further samples at tt (`make mismatch`, doc/mismatch.rst) the sigma
was 0.42 %, as the model predicts (0.42 %). The coupling from the test_en pin to the output at 25 kHz in normal mode
was -106 to -110 dB, and the least gain margin of the common-mode loops 18.8 dB. The same day's
`signoff run signoff/integ2.toml` gave integ2's phase at 20 kHz within 0.017 to 0.037 deg of -90 deg
on its extraction, with 1468 fF of wiring.

Outside CI, `make crossings` ran the shortest benches and the trimmed bench once at the four crossings
of process, temperature, supply and passives (doc/crossings.rst, extracted integ2). Every row held
there: the trimmed edge was 20.21 to 20.62 kHz at codes 0 to 14, the count error at most 0.35 %, M
1.53 to 2.09 and the noise at most 112 uVrms. `make peak` (doc/peak.rst, schematic) drove 25.8 kHz,
200 mVpp at ss_cold. V2 peaked at 1.55 times the input, its lower side at 0.932 V, and every
transconductor and cmfb device kept at least 54 mV of vds above vdsat. `make drift` (doc/drift.rst)
trimmed each process corner at 27 C and found the edge 2.6 to 2.7 % higher at -40 C and 3.1 to 3.3 %
lower at 85 C, on the model and on the transistors alike (within 0.02 %).

The datasheet, with the test procedure, the trim table and the curves, is doc/datasheet.rst. The
model is described in doc/model.rst and the counter in doc/counter.rst.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm, driven from 10 kohm |
| outp, outn | output | differential output, 2 pF a side |
| vcm | output | common-mode reference for the driving stage; it carries no current |
| t3, t2, t1, t0 | input | trim code, full-swing logic |
| test_en | input | self-test: high moves the input, V2 termination and V4 feedback units onto vcm, switches negres and the 4/Gm loss onto V2, and starts the oscillator |
| osc_out | output | squared V3 in self-test, low otherwise |
| vdd, vss | supply | 1.62 to 1.98 V |

## Set-up

On a fresh machine with the PDK under `PDK_ROOT` (default `/opt/pdk`), ngspice, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), Magic,
netgen, KLayout and Python 3 with NumPy, pytest and gdstk:

    make            # builds the gm/ID tables, the counter and the integrators' layouts, then runs the trimmed bench at typical
    make check      # the known-answer tests, then signoff on every configuration in signoff/

The procedure's calibration (ladder/calibration.json) is generated by `make calibrate` and
committed. It records the SHA-256 of the netlist it was fitted on, and every bench that trims fails
once the netlist differs, so any change to a block or to an integrator's layout is followed by
`make calibrate`.

Records too long for CI run outside it and write generated pages in doc/: `make crossings`
(doc/crossings.rst), `make peak` (doc/peak.rst), `make drift` (doc/drift.rst, the edge over
temperature from a 27 C trim, from the model with transistor spot checks) and `make mismatch`
(doc/mismatch.rst, the count error over mismatch samples against the model's sigma). `make flow`
redraws the routed counter's picture, and `make datasheet` regenerates the datasheet's tables and
curves from the last of these runs (it needs matplotlib). The datasheet is doc/datasheet.rst.

`make check` is the test command that CI runs (`.ci/run`). It needs `signoff`, the sign-off command
of this machine, which judges every row of the specification from the project's benches. Its last
line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean that everything
that failed stands in `signoff/pending` with its reason.

## Layout

The three integrators are drawn by one gdstk script (layout/integrator.py, `make layout`), which
reads every device from the netlists. The units' tails, input pairs, cascodes, loads and degeneration
resistors are interleaved, so all units of a cell share one centroid. The input pairs and nmos
cascodes are split into ABBA fingers, while the pfet loads and cascodes and the cmfb's diodes stay
whole devices of the schematic's width, mirrored about the row's centre. The trim units sit in a
common-centroid map, each with its own switch beside it. Each cell passes DRC, LVS and its own phase
row in `signoff run signoff/integN.toml`. The top level is still a schematic, and the filter's
benches simulate integ2's extraction with integ1 and integ3 from their schematics.

| Cell | Size | Area | Wiring across the outputs |
|---|---|---|---|
| integ1 | 186.7 by 216.6 um | 40,453 um2 | 110 fF |
| integ2 | 158.7 by 266.5 um | 42,298 um2 | 187 fF |
| integ3 | 165.5 by 183.7 um | 30,402 um2 | 103 fF |

The wiring is the extraction's capacitance across the outputs less the schematic's, at 20 kHz and
typical (`make wiring`). Each array's fixed capacitor is that much smaller.

![The three integrators, integ1 to integ3 from the left, rendered by doc/layout_picture.py from the GDS of layout/integrator.py](doc/integrators_layout.png)

integ2 as drawn by layout/integ2.py, rendered by doc/layout_picture.py (`make datasheet`).

## Files

| Folder | Contents |
|---|---|
| spice/ | leaf blocks, one subcircuit a file, and the levels integ1, integ2, integ3 and orchard_ladder |
| benches/ | ngspice decks, the command benches and the calibration run |
| ladder/ | prototype, gm/ID tables, capacitor arrays, measurements, test procedure and its calibration, and the model |
| layout/ | the gdstk script of the three integrators |
| rtl/ | osc_counter and its d_cosim wrapper |
| tb/ | the counter's self-checking bench, reset test and oscillator model (Icarus) |
| flow/ | the counter through the stock OpenROAD flow on sky130hd |
| signoff/ | configurations, the locked limits, and the pending list |
| characterise/, crossings/ | configurations and records outside CI: the calibration, the crossings, the peak transient, the drift over temperature and the mismatch spread |
| tests/ | known-answer tests of the Python, test cases and planted faults |
| doc/ | datasheet, model, counter, design review, failure notes, records outside CI and figures |
