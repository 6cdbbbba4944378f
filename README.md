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

The figures below are from one `signoff run` of each configuration (signoff 1.6c, 2026-12-25), as
`make check` ran them in `.ci/run` on a clean clone with an empty HOME (the design with the 18-bit
counter), which ended in SIGNOFF PASS for all four: signoff/filter.toml (lock, spec 38 of 38, faults
4 of 4) and signoff/integ1.toml, integ2.toml and integ3.toml (lock, DRC, LVS, extraction, their phase row, and for integ1 and integ2
their planted layout fault). The whole of `.ci/run` took 1554 s (25 min 54 s) on 8 cores. Every analog
bench of the filter simulated the three integrators as extracted from their layouts, with every other
block as transistors from its schematic (the top level with estimated wire loads between the
integrators); signoff's table labels these rows "on the schematic" because the top level and the
library cells are schematics. Each corner (tt, ss_cold, ff_hot) and each of its five fixed-seed
mismatch samples is taken after its own self-test trim. HD3 is taken at typical only, and supply
rejection over ten fixed-seed mismatch samples at typical. The model rows compare the model, fed from
block simulations at the same corner, with the transistors' trimmed response. The counter's rows come
from its Icarus benches and the routed layout of the stock OpenROAD flow. The project's own rows follow
the specification's. signoff/pending lists the second band's banks, test mode, rows and planted
fault, which are not built (of that band only the counter and the procedure are).

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| least gain from DC to 18 kHz | at least -1 dB | -0.57705 dB | tt | -0.57705 to -0.4835 dB |
| greatest gain from DC to 18 kHz | at most 0.5 dB | -0.0090008 dB | ss_cold | -0.010801 to -0.0090008 dB |
| gain at 120 kHz | at most -38 dB | -40.157 dB | ss_cold | -41.237 to -40.157 dB |
| trimmed -1 dB frequency at typical | at least 19.4, at most 20.6 kHz | 19.889 kHz | tt | 19.889 kHz |
| trimmed -1 dB frequency | at least 19, at most 21 kHz | 20.518 kHz | ss_cold | 19.889 to 20.518 kHz |
| differential output noise from 100 Hz to 100 kHz, estimated from .noise | at most 160 uVrms | 93.221 uVrms | ff_hot | 86.882 to 93.221 uVrms |
| differential output noise, stretch | at most 120 uVrms | 93.221 uVrms | ff_hot | 86.882 to 93.221 uVrms |
| HD3 at 2 kHz, 200 mVpp differential input | at most -36 dBc | -65.228 dBc | tt | -65.228 dBc |
| supply ripple to differential output at 1 kHz | at least 40 dB | 72.391 dB | tt sample 2 | 72.391 to 85.155 dB |
| supply ripple to differential output at 100 kHz | at least 40 dB | 56.522 dB | tt sample 8 | 56.522 to 64.203 dB |
| supply ripple at 100 kHz, stretch | at least 50 dB | 56.522 dB | tt sample 8 | 56.522 to 64.203 dB |
| test-mode oscillation start after enable | at most 2 ms | 0.35942 ms | ss_cold | 0.26499 to 0.35942 ms |
| count-predicted against simulated trimmed -1 dB frequency | at most 3 % | 0.56469 % | ss_cold | 0.096246 to 0.56469 % |
| test-mode oscillation start after enable, every mismatch sample | at most 2 ms | 0.39208 ms | ss_cold sample 4 | 0.24239 to 0.39208 ms |
| count-predicted against simulated trimmed -1 dB frequency, every mismatch sample | at most 3 % | 1.1709 % | ss_cold sample 1 | 0.01862 to 1.1709 % |
| trimmed -1 dB frequency, every mismatch sample | at least 19, at most 21 kHz | 20.712 kHz | ss_cold sample 1 | 19.598 to 20.712 kHz |
| supply current, test mode off | at most 20 uA | 7.4791 uA | tt | 7.4791 uA |
| phase margin of each integrator's common-mode loop | at least 60 deg | 77.964 deg | ff_hot | 77.964 to 95.823 deg |
| bias and output common mode settled after a 100 us supply ramp | at most 100 us | 40.9 us | ss_cold | 0.919 to 40.9 us |
| model against transistors, trimmed -1 dB frequency | at most 3 % | 0.0033546 % | ff_hot | 0.00059997 to 0.0033546 % |
| failures of the counter's self-checking bench | at most 0 | 0 | tt | 0 |
| outputs unknown after reset in Icarus | at most 0 | 0 | tt | 0 |
| routing violations of the counter's layout | at most 0 | 0 | tt | 0 |
| setup slack at the slow corner with 5 % derate | at least 0 ns | 4.382 ns | tt | 4.382 ns |
| hold slack at the fast corner with 5 % derate | at least 0 ns | 0.086 ns | tt | 0.086 ns |
| negative-conductance ratio M of the self-test loop, from its growth | at least 1.5 | 1.7884 | ss_cold | 1.7884 to 1.8693 |
| negative-conductance ratio M of the self-test loop, from its growth, every mismatch sample | at least 1.5 | 1.6906 | ss_cold sample 3 | 1.6906 to 1.9037 |
| count moved by 60 mV DC and 10 mV at 16 kHz on the input during the self-test | at most 1 % | 0.12255 % | ff_hot | 0 to 0.12255 % |
| Gm over the summed output conductance at V2 | at least 46 dB | 58.672 dB | ss_cold | 58.672 to 58.958 dB |
| Gm over the summed output conductance at V3 | at least 46 dB | 63.657 dB | ff_hot | 63.657 to 64.37 dB |
| Gm over the summed output conductance at V4 | at least 46 dB | 63.657 dB | ff_hot | 63.657 to 64.37 dB |
| Gm over the real part of V2's admittance at 20 kHz, code 0 | at least 46 dB | 57.722 dB | ff_hot | 57.722 to 59.042 dB |
| Gm over the real part of V2's admittance at 20 kHz, code 15 | at least 46 dB | 58.101 dB | ss_cold | 58.101 to 58.581 dB |
| Gm over the real part of V3's admittance at 20 kHz, code 0 | at least 46 dB | 60.135 dB | ff_hot | 60.135 to 64.253 dB |
| Gm over the real part of V3's admittance at 20 kHz, code 15 | at least 46 dB | 61.715 dB | ss_cold | 61.715 to 62.678 dB |
| Gm over the real part of V4's admittance at 20 kHz, code 0 | at least 46 dB | 61.724 dB | ff_hot | 61.724 to 64.359 dB |
| Gm over the real part of V4's admittance at 20 kHz, code 15 | at least 46 dB | 62.848 dB | ss_cold | 62.848 to 63.526 dB |
| phase of the unit's Gm at 20 kHz | at least -0.3, at most 0.3 deg | -0.023069 deg | ff_hot | -0.023069 to -0.019531 deg |
| peak of V2 over the input, code 8 | no limit | 1.5756 | tt | 1.5687 to 1.5808 |
| peak of V3 over the input, code 8 | no limit | 1.1601 | tt | 1.151 to 1.1713 |
| peak of V4 over the input, code 8 | no limit | 0.99894 | tt | 0.99867 to 0.99897 |
| differential output noise from 100 Hz to 100 kHz, from the model | at most 160 uVrms | 93.137 uVrms | ff_hot | 86.483 to 93.137 uVrms |
| trimmed -1 dB frequency, from the model | at least 19, at most 21 kHz | 20.518 kHz | ss_cold | 19.89 to 20.518 kHz |

The count error, predicted less simulated edge, signed, from the same run: at ss_cold its mean over
the five mismatch samples (its systematic part there) is -0.84 % and its sigma 0.26 %, against -0.96 %
and 0.32 % when integ1 and integ3 carried estimated wiring; at ff_hot -0.04 % and 0.32 %. At tt the
nominal figure (-0.12 %) is a residual of the calibration, which was fitted at that corner on the same
netlist, so it says little about a die; the five samples there give a mean of -0.22 % and a sigma of
0.27 %, and the 30 samples of `make mismatch` (below) a mean of -0.21 % and a sigma of 0.46 %.

Outside CI, these records were run on the same design, with the three integrators extracted, and
each wrote a generated page in doc/:

- `make crossings` (doc/crossings.rst): the shortest benches and the trimmed bench once at the four
  crossings of process, temperature, supply and passives. Every row that applies there held: the
  trimmed edge was 20.17 to 20.65 kHz, the count error at most 0.41 %, M 1.67 to 2.00, and each
  node's gain at 20 kHz at codes 0 and 15 at least 54.3 dB.
- `make crossings-mismatch` (doc/crossings_mismatch.rst): the growth and trimmed benches at the four
  crossings, nominal and over five fixed-seed mismatch samples each. M was 1.60 to 2.03 (at ff, 85 C,
  1.62 V with res and cap high 1.615 to 1.709), every sample started its oscillation within 0.53 ms,
  and the count error stayed at most 0.79 %.
- `make mismatch` (doc/mismatch.rst): 30 further fixed-seed samples at tt. The count error had a mean
  of -0.21 % and a sigma of 0.46 % (the model: 0.42 %); the edge at code 6 a sigma of 0.74 % (the
  model: 0.85 %); the differential output offset a sigma of 8.9 mV, from -19.7 to +15.4 mV.
- `make range` (doc/range.rst): with 1.5, 2 and 2.5 pF on each output the trimmed response met the
  mask at tt, ss_cold and ff_hot (loads outside that range were not run). At ss, 85 C, 1.62 V with
  res and cap high, HD3 stayed at most -36 dBc up to 800 mVpp differential (-36.5 dBc) and reached
  -28.1 dBc at 1000 mVpp; 800 mVpp fails -36 dBc at tt and at -40 C.
- `make drift` (doc/drift.rst): after one trim at 27 C the edge moved +2.5 to +2.7 % at -40 C and
  -3.1 to -3.3 % at 85 C at the three process corners, on the model and the transistors alike. The
  procedure aims the trim at 20.060 kHz so that the model's drift at tt spans 20 kHz equally. The
  lowest trimmed sample of `make mismatch` (19.633 kHz) read 19.072 kHz at 85 C, the highest
  (20.154 kHz) 20.762 kHz at -40 C, and both met the mask at both ends.
- `make peak` (doc/peak.rst) drove 25.8 kHz, 200 mVpp at ss_cold on the schematic, before integ1 and
  integ3 were drawn; it has not been run again since.

The datasheet, with the test procedure, the trim table and the curves, is doc/datasheet.rst. The
model is described in doc/model.rst, the counter in doc/counter.rst, the review's cases in
doc/design_review.rst and each design failure with its fix in doc/failures.rst.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm, driven from 10 kohm |
| outp, outn | output | differential output, 2 pF a side (1.5 to 2.5 pF run) |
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
(doc/crossings.rst), `make crossings-mismatch` (doc/crossings_mismatch.rst), `make peak`
(doc/peak.rst), `make mismatch` (doc/mismatch.rst, the count error, edge and offset over mismatch
samples against the model's sigmas), `make drift` (doc/drift.rst, the edge over temperature from a
27 C trim, from the model with transistor spot checks, for each process corner and the extreme
samples of `make mismatch`, so it runs after it) and `make range` (doc/range.rst, the output load and
the input level). `make flow`
redraws the routed counter's picture, and `make datasheet` regenerates the datasheet's tables and
curves from the last of these runs (it needs matplotlib). The datasheet is doc/datasheet.rst.

`make check` is the test command that CI runs (`.ci/run`). It needs `signoff`, the sign-off command
of this machine, which judges every row of the specification from the project's benches. Its last
line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean that everything
that failed stands in `signoff/pending` with its reason.

## Layout

The three integrators are drawn by one gdstk script (layout/integrator.py, `make layout`), which
reads every device from the netlists. The units' tails, input pairs, cascodes, loads and degeneration
resistors are interleaved, so all units of a cell share one centroid, and integ1's two input units, its
termination and its V3 feedback unit match each other as integ2's units do. The input pairs and nmos
cascodes are split into ABBA fingers, while the pfet loads and cascodes and the cmfb's diodes stay
whole devices of the schematic's width, mirrored about the row's centre, so no device falls into
another model bin. The trim units sit in a common-centroid map, each with its own switch beside it.
Each cell passes DRC with zero errors, LVS and its own phase row at tt, ss_cold and ff_hot in
`signoff run signoff/integN.toml`. signoff's DRC notes that antenna rules are not run and that density
rules run only on cells marked for them, which these are not. The filter's benches simulate all three
extractions; the top level (bias, negres, comparator, gates, kick buffer, test-mode loss and the
wiring between the integrators) is still a schematic, with estimated wire loads between the
integrators.

| Cell | Size | Area | Wiring across the outputs | Phase at 20 kHz from -90 deg |
|---|---|---|---|---|
| integ1 | 186.7 by 216.6 um | 40,453 um2 | 110 fF | +0.039 to +0.076 deg |
| integ2 | 158.7 by 266.5 um | 42,298 um2 | 187 fF | +0.006 to +0.021 deg |
| integ3 | 165.5 by 183.7 um | 30,402 um2 | 103 fF | +0.023 to +0.045 deg |
| drawn part of the ladder | | 113,153 um2 | | |

The wiring is the extraction's capacitance across the outputs less the schematic's, at 20 kHz and
typical (`make wiring`). Each array's fixed capacitor is that much smaller. The phase is the range over
tt, ss_cold and ff_hot in the run named under Results.

![The three integrators, integ1 to integ3 from the left, rendered by doc/layout_picture.py from the GDS of layout/integrator.py](doc/integrators_layout.png)

The three integrators, integ1 to integ3 from the left, as layout/integrator.py draws them, rendered by
doc/layout_picture.py (`make datasheet`).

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
