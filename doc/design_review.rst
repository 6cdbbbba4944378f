Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each row below is a
fault that a failing case showed, with its severity, the fix or the reason for none, and the test or
run of this project that covers it now. Cases R1 to R9 came from the first review. Cases S1 to S3
came from a second review of the plan and the specification, checked here by the shortest simulation
that shows them.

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
       by the project's own rows. The model's sweep of the edge with the measured loss is not built
       yet (pending).
   * - R2
     - A wide degeneration resistor leads Gm by 0.029 rad at 20 kHz and costs stopband.
     - medium
     - res_high_po of 0.35 um.
     - Bench nodes prints gm_phase_deg at every corner on the schematic. The extracted integ2 is not
       drawn yet (pending).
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
     - Bench nodes prints v2_peak, v3_peak and v4_peak. The 25.8 kHz transient at the crossings is
       not built yet (pending).
   * - R5
     - The kick alone rings through the count, so a dead negres passes.
     - high
     - The termination stays in test mode as a defined loss, so a kick decays at Gm/(2 C1), and negres
       is sized for M near 1.7 against it. The bench prints the V3 envelope at the start and end of
       the count, and a fall of more than 20 % is no start.
     - Bench trimmed at every corner. The planted fault with negres's tail off is not built yet
       (pending).
   * - R6
     - The counter waits for ever with no edges, and a timeout becomes a code.
     - medium
     - A timeout counter ends in done with 16'hFFFF. The procedure raises an error for a count of 0
       or 16'hFFFF or an f_osc outside 10 to 26 kHz.
     - Known-answer tests of the procedure. The counter's self-checking bench is not built yet
       (pending).
   * - R7
     - A kick capacitor on a node at vdd couples the supply into V2.
     - low
     - The kick capacitor is driven by test_en alone.
     - Bench psrr over its ten samples.
   * - R8
     - The trim range misses the passive crossings.
     - high
     - C_fixed 0.70 and C_lsb 0.048 of the nominal capacitor; C(k) read from the netlisted arrays.
     - Known-answer tests of the code law at RC 0.716 and 1.363. The trimmed bench at the crossings
       is not run yet (pending).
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
     - A defined loss (the termination) sets how fast a weak loop decays, and a second run from the
       operating point measures M from the growth of the loop's energy. osc_start has no value unless
       M is at least 1.5.
     - Bench trimmed prints negres_m at every corner.
   * - S3
     - No acceptance bench simulates the extracted integ2, so its parasitics never reach the rows.
     - medium
     - Once integ2 is drawn, the trimmed, hd3 and psrr benches take it through signoff's extracted
       netlist, and a missing extraction fails the run.
     - Not built yet: integ2 is not drawn (pending).
