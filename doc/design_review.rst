Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each row below is a
fault that a failing case showed, with its severity, the fix or the reason for none, and the test or
run of this project that covers it now. Cases R1 to R9 came from the first review. Cases S1 to S3
came from a second review of the plan and the specification, checked here by the shortest simulation
that shows them. Cases V1 to V9 came from the review of the first cut, which ran its benches under
fixed-seed mismatch and mutated its measurement code. Cases W1 to W14 came from the review of the
built specification, which ran its benches at corners, crossings, loads and mismatch seeds that it
had not run; the figures in their rows name the run that made them. Cases X1 to X5 came from the
review of the second band's plan; of the second band only the counter and the procedure (X4) are
built, and the rest stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A unit at 40 dB of node gain leaves V2 at 28 dB, and 120 kHz reaches -37.9 dB even with a
       perfect 20.0 kHz edge.
     - high
     - Node gain of 46 dB at V2, V3 and V4 at every corner. Plain and degenerated units measured
       about 44 dB a unit, so the unit is cascoded on both sides.
     - Bench nodes prints node_gain_v2_db, node_gain_v3_db and node_gain_v4_db at every corner, held
       by the project's own rows. Bench model takes each node's measured conductance into the model and
       prints its gain error and 120 kHz gain at every corner, and a known-answer test of the model
       with losses of 0.04, 0.02 and 0.02 and a 20.0 kHz edge gives -37.93 dB at 120 kHz.
   * - R2
     - A wide degeneration resistor leads Gm by 0.029 rad at 20 kHz and costs stopband.
     - medium
     - res_high_po of 0.35 um.
     - Bench nodes prints gm_phase_deg at every corner, and bench integrator prints the drawn integ2's
       phase at 20 kHz from its extraction (row integ2_phase).
   * - R3
     - One common-mode compensation can't serve integ1 (eight load gates), integ2 and integ3 (2 pF
       loads), whose capacitance also follows the code.
     - medium
     - Feed-forward capacitors inside the cmfb serve all three. A capacitor from cmo to a rail only
       lowered the margin.
     - Bench cmfb: each integrator at codes 0 and 15 at every corner (row cmfb_margin).
   * - R4
     - V2 peaks at 1.58 times the input, beyond the swing budgeted from the input level.
     - low
     - Swing budgeted from each state's peak. The gm_unit keeps saturation with ±80 mV a side at
       ss_cold.
     - Bench nodes prints v2_peak, v3_peak and v4_peak. ``make peak`` runs the 25.8 kHz, 200 mVpp
       transient at ss_cold and records each device's saturation margin (doc/peak.rst).
   * - R5
     - The kick alone rings through the count, so a dead negres passes.
     - high
     - A defined loss of 4/Gm is switched across V2 in test mode, so a kick decays, and negres is
       sized for M near 1.8 against it. The bench prints the V3 envelope at the start and end of the
       count, and a fall of more than 20 % is no start.
     - Bench trimmed at every corner and mismatch sample. The planted fault with negres's tail switch
       held off fails row selftest_m on bench growth.
   * - R6
     - The counter waits for ever with no edges, and a timeout becomes a code.
     - medium
     - A timeout counter ends in done with all ones (16'hFFFF then, 18 bits since case X4). The
       procedure raises an error for a count of 0 or all ones or an f_osc outside its band's range.
     - Known-answer tests of the procedure. Bench counter drives osc stuck low, stuck high, stopping
       after 5 periods and chattering in the skip, at 1 and 20 MHz (row logic_bench).
   * - R7
     - A kick capacitor on a node at vdd couples the supply into V2.
     - low
     - The kick capacitor is driven by test_en alone.
     - Bench psrr over its ten mismatch samples at tt.
   * - R8
     - The trim range misses the passive crossings.
     - high
     - C_fixed 0.70 and C_lsb 0.048 of the nominal capacitor; C(k) read from the netlisted arrays.
     - Known-answer tests of the code law at RC 0.716 and 1.363. ``make crossings`` runs the trimmed
       bench at the four crossings (doc/crossings.rst).
   * - R9
     - Minimum-area sources give too much flicker noise for the stretch row.
     - low
     - Sinks and loads at twice the minimum area, and the sinks on the resistor's centre tap, where
       their noise is common mode.
     - Bench trimmed prints noise_uvrms at every corner (rows noise and noise_stretch).
   * - S1
     - In test mode the input units stay live, so a DC input of 60 mV keeps V3 from crossing zero and
       an in-band input pulls the count.
     - high
     - The input units move to vcm in test mode, as the V4 feedback unit does.
     - Bench selftest_input repeats the self-test with 60 mV DC and 10 mV at 16 kHz on the input, and
       the project's own row holds the count's shift under 1 % at every corner.
   * - S2
     - The 20 % envelope rule passes a loop that does not sustain, when the node gain is high or
       negres is weak.
     - high
     - A defined loss (4/Gm, switched in with the test mode) sets how fast a weak loop decays, and a
       second run measures M from the growth of the loop's energy. osc_start has no value unless M is
       at least 1.5.
     - Bench trimmed runs that growth for osc_start, and bench growth prints negres_m at every corner
       and mismatch sample (rows selftest_m and selftest_m_mismatch).
   * - S3
     - No acceptance bench simulates the extracted integ2, so its parasitics never reach the rows.
     - medium
     - integ2 is drawn and every bench of the filter simulates its extraction. The command benches
       refuse a netlist whose integ2 is not one flat subcircuit with wiring capacitance, and the decks
       no longer include integ2's schematic, so they fail without the extraction.
     - Every bench of signoff/filter.toml; signoff itself fails a run whose layout is missing.
   * - V1
     - The count follows two units and the edge follows eight, and mismatch pulled the count error to
       3.30 % at ss_cold. The limiting of negres also pulled f_osc by an amount that moved with M.
     - high
     - The termination leaves the loop in test mode and a 4/Gm loss takes its place, which cuts the
       limiting's pull on f_osc and its spread over corners. Every nbias copy is w 1 l 16, four times
       the area, which halves the current mismatch of the tail sinks.
     - Rows count_error_mismatch and edge_mismatch, five samples at each of tt, ss_cold and ff_hot,
       and ``make crossings``.
   * - V2
     - The growth run that shows M gave no value in 13 of 15 mismatch samples, because the loop's
       equilibrium sits a few mV from zero.
     - high
     - The growth is measured about the loop's own equilibrium, fitted from its ringing, and M is
       taken against the loss as netlisted (a replica in the same run), not against the unit's Gm.
     - Bench growth, rows selftest_m and selftest_m_mismatch. The negres fault fails selftest_m, and
       known-answer tests of a loop with an offset equilibrium and a quarter loss.
   * - V3
     - A bias stuck at zero settled at once, so ready_us printed 0.
     - medium
     - The bench fails unless the supply current ends within 0.5 to 2 times its 7.3 uA budget, vcm
       within 0.93 to 1.19 V and each output common mode within 10 mV of vcm. Settling is timed from the
       end of the ramp.
     - Bench startup. The planted fault with the start-up's kick devices disabled fails row startup.
   * - V4
     - The envelope over [t, t + period] read the start up to a period early.
     - medium
     - A trailing window, [t - period, t].
     - A known-answer test of an envelope step at a known time, which the leading window reads exactly
       one period early.
   * - V5
     - 30 of 82 mutations of the measurement and procedure code passed the tests, and garbled inputs
       returned numbers.
     - medium
     - Relative tolerances with no absolute part, known answers that such slips break, and a raise on
       every garbled input (flat or NaN V3, NaN or negative C(k) or f_osc, noise in place of a tone).
     - The known-answer tests in tests/. No record of a mutation run against them is kept in the
       project.
   * - V6
     - The common-mode margin read the first unity crossing only.
     - low
     - The deck fails a loop whose gain reaches 1 again below 100 MHz, and prints the gain margin.
     - Bench cmfb, row cmfb_margin, which prints gain_margin_db for each integrator and code.
   * - V7
     - K and the parasitic were fitted on the schematic and could go stale.
     - low
     - ``make calibrate`` fits them through signoff on the netlist that the acceptance benches
       simulate, with the extracted integ2, and records its SHA-256. Every bench that trims refuses a
       calibration fitted on another netlist.
     - Bench trimmed at every corner and mismatch sample, bench hd3 at tt, bench psrr over its ten
       mismatch samples at tt, and tests/test_calibration.py.
   * - V8
     - The kick capacitor was driven from the test_en pin, which reached the output at about -47 dB near
       25 kHz in normal mode.
     - low
     - The kick is driven from an inverter on the filter's supply, fed from the test_en inverter, whose
       output sits at vss in normal mode.
     - Bench nodes prints test_pin_coupling_db, the pin-to-output coupling at 25 kHz.
   * - V9
     - The counter's start is not synchronised.
     - low
     - A two-flop synchroniser on start, from which every register of the measurement is cleared.
     - Bench counter sweeps the start edge across 13 phases of each clock and checks that the count,
       the timer and the edge count clear on the same edge (row logic_bench). The planted fault that
       opens the window one edge early fails it.
   * - W1
     - The nodes bench took the node conductance at 1 mHz and code 8 only. The test-mode loss string
       hung on V2 in normal mode as an open RC line, and the off trim switches leaked at 85 C: the
       least in-band node gain found was 54.3 dB against 60.7 dB at 1 mHz.
     - medium
     - The loss string has a transmission gate at each end. The trim switches are 0.42 / 0.18 um, the
       length of least channel leakage at ff and 85 C in a sweep of lengths (doc/failures.rst, "Loss
       in band at V2 and V3").
     - Bench node_band: each node's gain at 20 kHz at codes 0 and 15 from its admittance, under the
       project's rows node_band_v2_code0 to node_band_v4_code15 (at least 46 dB) at every corner and
       in the crossings record. Known-answer tests of the gain from an admittance.
   * - W2
     - With negres's tail off, the growth bench read M of 0.215, 0.988 and -0.414 at tt, ss_cold and
       ff_hot: at ss_cold the supply nudge only moved V2 and V3 to new DC values.
     - medium
     - The loop is nudged differentially through bench capacitors that stay in place; the energy is
       taken about the equilibrium fitted from the ringing, over whole periods of V3.
     - The planted fault negres_tail_off fails row selftest_m. On a copy with the fault applied,
       ``signoff sim signoff/filter.toml growth --corner tt,ss_cold,ff_hot --samples 0`` read M of
       0.055, 0.160 and -0.069 (three extractions, this issue's negres). Known-answer tests of a loop
       that moves without ringing, of whole periods and of an offset equilibrium.
   * - W3
     - At ff, 85 C, 1.62 V with res and cap high, M was 1.526 nominal and three of eight samples fell
       below 1.5.
     - medium
     - negres's pair at the bias core's length and near its inversion level, so its gm tracks the
       constant-gm bias over temperature, with a tail of five sinks (doc/failures.rst, "M at the hot
       crossings").
     - ``make crossings-mismatch`` (doc/crossings_mismatch.rst): growth and trimmed at the four
       crossings, nominal and five samples each. M was 1.60 to 2.03 over the 24 growth runs, and at ff, 85 C,
       1.62 V with res and cap high 1.688 nominal and 1.615 to 1.709 over the samples. Every trimmed run
       gave osc_start (0.18 to 0.53 ms), and the count error stayed at most 0.79 %.
   * - W4
     - doc/crossings.rst predated the growth bench's change.
     - medium
     - Recorded again after this issue's changes.
     - ``make crossings`` (doc/crossings.rst), with the three integrators extracted.
   * - W5
     - The model's edge sigma was 39 % below the transistors'; it carried only the units' own gm spread.
     - medium
     - The model adds the spread that the units share through their bias (units with biases of their
       own against units on one bias) and each capacitor array's own spread (doc/model.rst).
     - ``make mismatch`` (doc/mismatch.rst): 30 samples at tt. The model's edge sigma at
       a fixed code was 0.851 % against the transistors' 0.738 % (+15 %), and its count-error sigma
       0.418 % against 0.457 % (-9 %). Known-answer tests
       of the model's mismatch with each source alone and with unequal units in both orders.
   * - W6
     - The count error at tt was quoted as if it were a spread, but it is the calibration's fit
       residual at the same corner and netlist.
     - low
     - Said so where it is quoted, with the spread over mismatch samples beside it.
     - README and datasheet, from ``make mismatch``.
   * - W7
     - No load range, input range or offset was given.
     - medium
     - The benches take the output load and the HD3 level as parameters (``--at cload=``,
       ``--at mvpp=``), and the offset is printed by the trimmed bench.
     - ``make range`` (doc/range.rst): the mask held at tt, ss_cold and ff_hot with 1.5, 2 and 2.5 pF a
       side; HD3 at ss, 85 C, 1.62 V with res and cap high was -45.3 dBc at 600 mVpp and -36.5 dBc at
       800 mVpp, and -28.1 dBc at 1000 mVpp. The offset's spread is in doc/mismatch.rst. Known-answer
       tests of the load and level parameters and of the mask and level figures.
   * - W8
     - After one 27 C trim the edge drifts +2.6 % at -40 C and -3.2 % at 85 C, which was not stated
       for a trimmed sample at the edge of the spread.
     - medium
     - The procedure aims at the frequency that puts the two ends of the drift equally either side of
       20 kHz (ladder/trim.py, from the model's drift at tt), and the record follows the lowest and
       highest trimmed samples of ``make mismatch`` over temperature.
     - ``make drift`` (doc/drift.rst). The lowest trimmed sample (19.633 kHz at 27 C)
       read 20.127 kHz at -40 C and 19.072 kHz at 85 C on the transistors (the model's drift gives
       19.009), the highest (20.154 kHz) 20.762 and 19.495 kHz; both met the mask at both ends, the
       least passband gain being -0.727 dB. Known-answer tests of the centred target.
   * - W9
     - integ2's pfet loads and cascodes stood side by side, since half-width fingers fell into another
       model bin.
     - medium
     - Every pfet is a whole device of the schematic's width, the two sides of each unit mirrored about
       the row's centre (doc/failures.rst, "Split pfet loads in the drawn integrators").
     - LVS and the phase rows of signoff/integ1.toml, integ2.toml and integ3.toml; a known-answer test
       that every n-well diffusion of the three cells is 1.25 or 2.0 um tall.
   * - W10
     - The self-test benches left osc_out unloaded.
     - low
     - osc_out carries 54 fF: the D pin of the counter's input flop and a 300 um met1 route.
     - Every command bench's fixture and bench nodes.
   * - W11
     - This page said hd3 and psrr run at every corner, gave a mutation count with no record, the PNGs
       named no generator, and three sizing comments were wrong.
     - low
     - Corrected from what was run; each PNG carries its generator and source in its text chunks and
       its caption.
     - Rows V5 and V7 above, doc/plots.py and doc/layout_picture.py, spice/inverter.spice,
       spice/bias.spice and spice/comparator.spice.
   * - W12
     - ladder/caparray.py and spice.py's value reader had no test, and the model's noise and nodes were
       tested with equal units in one order only.
     - low
     - Known answers added.
     - tests/test_caparray.py, tests/test_spice.py, tests/test_model.py (unequal units, both orders),
       tests/test_measure.py with a recorded log in tests/cases, tests/test_record.py and
       tests/test_fixture.py.
   * - W13
     - integ1 and integ3 carried estimated wire loads while integ2 was extracted, so the trim law and
       the model were fitted to capacitances no drawn ladder has.
     - high
     - integ1 and integ3 are drawn by the script that draws integ2, every bench of the filter simulates
       the three extractions, each fixed capacitor gives up its own extracted wiring, and the
       calibration was refitted.
     - signoff/integ1.toml and signoff/integ3.toml (DRC, LVS, extraction, their locked phase rows at
       three corners), the planted fault integ1_dummy_tie (fails LVS), and every row of
       signoff/filter.toml on the three extractions.
   * - W14
     - The 800 mVpp input range was run at ss, 85 C alone, not the worst for distortion.
     - medium
     - Withdrawn; 200 mVpp only.
     - Bench hd3, 800 mVpp, integrators extracted: -33.1 dBc at tt, -28.1 dBc at ss_cold (a run
       each).
   * - X1
     - A bank of three times the array is not three times the node, so the 5 kHz band's C3 falls 14 to
       27 % short.
     - high
     - Not in the design yet. Banks of three times the whole node were drawn and fitted to their
       extractions (3.992 to 4.008 at tt), but with them every self-test of the filter ran about 1.9
       times longer (doc/failures.rst, "Second band's banks not landed").
     - signoff/pending, band_5k_banks.
   * - X2
     - The 5 kHz self-test starts in 1.7 to 2.6 ms with an unscaled loop.
     - high
     - Not in the design yet (three more negres, loss strings and kicks in the 5 kHz band).
     - signoff/pending, band_5k_selftest.
   * - X3
     - The 5 kHz band's benches at a 1 MHz clock overrun CI.
     - medium
     - Not in the design yet; the banks' own cost is the reason they are not.
     - signoff/pending, band_5k_rows.
   * - X4
     - A 16-bit count reads valid 5 kHz counts at 20 MHz as timeouts.
     - medium
     - Count and timeout of 18 bits. The procedure takes the band and the counter's width, its timeout
       is all ones at that width, and the 5 kHz band is refused until it has its own calibration.
     - tb/counter_tb.sv (both bands' slowest, nominal and fastest f_osc at 0.25, 1 and 20 MHz, a count
       of exactly 65,535), the reset test and the flow rows, and tests/test_trim.py (65,535 and 80,000
       give codes 10 and 6 in the 5 kHz band at 20 MHz with a given K, 262,143 is a timeout).
   * - X5
     - One band's self-test leaves the other band's banks untested.
     - medium
     - The procedure's ratio check (ladder/trim.py, band_ratio) is built and tested; the production
       test in both bands and its planted fault wait for the banks.
     - tests/test_trim.py; signoff/pending, bank_bits_swapped.
