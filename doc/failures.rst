Design failures
===============

Each entry is a failure met while building the filter, with its cause and the fix. Figures are from
ngspice runs of the schematic unless the entry says otherwise.

Node gain of a plain transconductor
-----------------------------------

The plan's unit (a degenerated nfet_01v8_lvt pair with pfet_01v8 loads) cannot reach the node gain
of 46 dB at V2, which carries four units and so needs about 58 dB a unit. The gm/ID sweeps of the
kit give nfet_01v8_lvt a gm/gds near 100 in weak inversion at L = 2 to 8 um (an Early voltage near
4 V at 250 nA), and pfet_01v8 at L = 8 um a gm/gds of 270 to 1000. Degeneration multiplies the pair's
output resistance by about 5 and leaves the unit near 44 dB. The unit was made a telescopic cascode on
both sides, which adds the bias ports ncas and pcas. In the filter's nodes bench V2, with its four
units, now has 60.1 to 60.6 dB and V3 and V4 65.0 to 66.1 dB at the three corners.

Transmission gates at mid-supply
--------------------------------

The test-mode gates pass signals at the 1.05 V common mode. With nfet_01v8 and pfet_01v8 devices of
L = 1 um the on resistance was 14 Mohm at ss, -40 C and 1.62 V, because neither device is on at that
level. In series with the input units that would have added about 150 uVrms of output noise. The gates
now use nfet_01v8_lvt and pfet_01v8_lvt, which give 27 kohm at that corner and still leak under 1 pA
when off at ff and 85 C.

The standard-threshold gates are the planted fault on the model. In bench model on a copy with the
slip (and the procedure calibrated again on that netlist), the gates in series with the input,
termination and V4 feedback units lag at ss_cold, the self-test picks code 1, and the trimmed edge
comes out at 23.13 kHz on the transistors and 22.93 kHz in the model, against 20.52 kHz with the
low-threshold gates. tt and ff_hot move by under 0.1 %.

Common-mode feedback into a plain diode
---------------------------------------

With the reference devices of the cmfb pairs draining straight into the diode at cmo, cmo fell to
0.33 V at ss_cold, below the pairs' sources, so those devices went into triode and the output common
mode settled 87 mV low. The phase margin at tt was 21 degrees for integ1 at code 0. A level shift of
one nfet gate-source voltage between the diode and the reference devices fixed the first, and 0.15 pF
feed-forward capacitors from each output to cmo fixed the second (79 degrees or more at every corner,
code and integrator). A capacitor from cmo to a rail, as planned, only lowered the margin, so there is
none.

Tail noise
----------

With one tail sink on each source of the degenerated pair, the first whole-filter run at tt gave
179 uVrms of output noise (the specification allows 160). The sinks gave 49 % of the unit's thermal
noise and 87 % of its flicker at 1 kHz, because with separate sinks their noise is differential. Both
sinks now sit on the centre tap of the degeneration resistor, so their noise is common mode. The same
run gave 90.6 uVrms. The resistor now carries I0, which costs 0.13 V, and the tail still keeps 124 mV
above saturation at ss_cold with an input 80 mV below vcm.

The same slip in today's unit (cascoded, with the w 1 l 16 sinks) was run on a copy through bench
model, with integ2 redrawn to match: 138, 133 and 141 uVrms at tt, ss_cold and ff_hot from the model,
and 138, 133 and 141 uVrms from the transistors' trimmed response in the same runs. That is under the
specification's 160 uVrms, so this slip cannot serve as the planted fault on the model's figures.

Loss of the self-test loop
--------------------------

The plan expected the loop's loss to be the units' output conductance, with negres sized for M of 1.5
to 3 against it. With cascoded units that loss is a few hundred picosiemens a side, so M would be in
the thousands and the amplitude would be set by the units clipping, not by Gm/C. The termination unit
of integ1 first stayed connected in test mode as the defined loss, and a dead negres then let the kick
decay at Gm/(2 C1). That loss made the loop so heavily damped that negres's limiting pulled f_osc by
about 3 %, and the pull moved with M. See the entry on the count under mismatch.

Trim array capacitance
----------------------

The first version of the code law counted each grounded branch at half its capacitance, where two
grounded sides in series give a quarter each. The known-answer test of the netlisted array found it
(5.76 pF across the code range against 2.88 pF).

Oscillation start taken from the first edge
-------------------------------------------

osc_start was first the time of osc_out's first rising edge after enable. The comparator's output
rises 0.6 us after enable, as it wakes, long before the loop has grown, so that figure said nothing
about the oscillation. The start then became the time at which the V3 envelope over the following
period reached 90 % of its level at the start of the count, and that window read up to a period
early. The envelope is now taken over the period before each time, never reaching back before enable.

Sign of the loop-gain probe
---------------------------

The first check of the common-mode stability deck used a loop that was in fact positive feedback, so
its phase started at 180 degrees and the deck took the margin from the wrong reference. On the real
loops the margins came out near -90 degrees. A negative-feedback check loop (margin 87 degrees by
hand) showed that this return ratio starts near 0 degrees for negative feedback. The deck now refuses
a loop whose phase does not start within 30 degrees of 0, and takes the margin as 180 degrees plus the
phase at crossover.

Counter ahead of the analog time
--------------------------------

With the filter in place, Icarus inside ngspice reported "time reversal" 27 times in one self-test
run at tt: ngspice rejects an analog step and retries it, while Icarus has already advanced. ngspice's
shim reports this and goes on. A reversal shorter than one analog step (0.2 us) moves a 1 us clock
edge by at most one cycle, so the benches accept exactly those lines and fail on any longer reversal.
The count (1030 at tt) agrees within one cycle with the window measured from osc_out's edges in the
same run.

Self-test amplitude above its target
------------------------------------

The self-test's V2 amplitude was meant to stay under 120 mV differential peak, so that Gm compression
would move f_osc little. A weak-inversion cross-coupled pair limits near 0.09 V times M, and the
amplitude rises with absolute temperature, so with M of at least 1.5 it measures 120 to 150 mV at V2
(V3: 85 to 110 mV) over the corners. Meeting 120 mV would need M near 1.3, below the floor that shows
a sustained oscillation. f_osc falls with the square of the amplitude, about 0.6 % at tt (transistor
runs at tt with negres's tail at five, six and seven series copies gave 15.97, 16.03 and 16.07 kHz for
V3 at 120, 93 and 72 mV). The calibration at tt takes that pull into K, and what is left of it over
corners and mismatch is part of the count error.

Count under mismatch
--------------------

With integ1's termination as the test-mode loss, the count error over five fixed-seed mismatch
samples at each corner reached 3.30 % at ss_cold. The review put the cause in the spread of the units'
Gm and in the pull of negres's limiting, which moved with M. Each attempt below was run on the
trimmed bench, five samples at each of tt, ss_cold and ff_hot, on the schematic.

1. Termination out of the loop and a loss of 2/Gm in its place, with negres's tail at i0 / 3: the
   error at ss_cold was 0.86 % nominal and 1.81 % at worst over its samples (sigma 0.62 %).
2. A loss of 4/Gm (a res_high_po of 6.35 Mohm across V2 behind a transmission gate), negres at
   i0 / 6: 0.66 % nominal and 1.35 % at worst at ss_cold (sigma 0.50 %), and tt and ff_hot at most
   0.71 %. The pull follows the damping's square only in part, because the units' compression also
   follows the amplitude.
3. Every copy of the nbias device at w 1 l 16, four times the area of w 0.5 l 8. Within one mismatch
   sample, the spread of tail current between copies fell from 2.65 % to 1.10 % and the spread of a
   unit's Gm to 0.16 % at ss_cold. A copy of w 1 l 16 on a reference of w 0.5 l 8 mirrored 14 % high
   at ss_cold, which left an output common mode 44 mV off and turned integ2's common-mode loop over,
   so every copy took the new size at once. The loss was lengthened to 6.72 Mohm to hold M at 1.7
   or more at ff_hot over its samples.

The figures with the extracted integ2 are in the README's results.

Replica of the loss read from a failed operating point
------------------------------------------------------

M is taken against a replica of the test-mode loss in the growth run. Read from a plain operating
point, it came out 16 times too high or 6 times too low in two mismatch samples, whose operating
point of the unstable test-mode loop failed every gmin and source step. The replica is now read at
the first point of the transient, whose own operating point succeeds.

Growth nudge behind the kick buffer
-----------------------------------

The growth run nudged the loop with a 1 mV step on test_en, which reached V2 through the kick
capacitor. With the kick driven from a buffer, the step no longer passes. The nudge is now a 1 mV step
on the supply, which the buffer passes to the kick capacitor in test mode.

Off units of the drawn trim array
---------------------------------

The first drawing of integ2 ran one switch a bit at the array's edge and a long floating spine from
each bit's bottom plates to it. At code 8 the floating plates of the off bits coupled to the other
plates and the substrate, and C2 came out 3.5 % above its schematic, 9 % at code 0, so C2's trim law
no longer matched C1's and C3's. Each unit now has its own switch beside it, and the units are turned
over so that the floating node is the top plate. The extraction then adds 0.26 fF a side for each
off unit, and about 190 fF across the pair at every code (bottom plates to the substrate, plates
facing each other, wiring), which the fixed part of cap_c2 gives up.

Planted circuit faults against the calibration's check
------------------------------------------------------

Every bench that trims fails when ladder/calibration.json was fitted on another netlist, and a planted
circuit fault changes the netlist. signoff discards every figure of a command that exits non-zero, so a
fault aimed at the model's figures was first caught only by that check (each row read "not measured").
The fault on the model now calibrates its copy again before the benches run (its build step is
``make calibrate``), as a designer must after any change to a block, so the row fails on the model's
own figure.

Growth run started away from its equilibrium
--------------------------------------------

A record of the count error over 20 further mismatch samples at tt (``make mismatch``, seed 2) found
two samples in which the growth run gave no M, so osc_start had no value, although the self-test
itself oscillated and counted normally. The bench's damping, 1 Mohm in series with 10 nF across V2,
had a time constant of 10 ms. Over the 300 us of damping it held V2 near zero while V3 drifted 30 mV
from the loop's test-mode equilibrium, so at release the loop started from tens of mV, not from the
1 mV nudge, and the growth window held less than half a period. The capacitor is now 20 pF (20 us),
which still damps the loop at f_osc with about 0.8 uS. After 300 us the loop then still rang at up to
0.4 mV, comparable to the nudge, and with negres's tail held off the decay about that first sample gave
no M, so the damping now lasts 600 us and the nudge comes at 610 us. Growth then gave M in every one of
the 20 samples (1.60 to 1.80, ``signoff sim signoff/filter.toml growth --corner tt --samples 20 --seed 2``),
and with the tail held off M read 0.22, 0.99 and -0.41 at tt, ss_cold and ff_hot.

Split pfet loads in the drawn integrators
-----------------------------------------

integ2 was first drawn with its pfet loads and cascodes split into half-width fingers, so that each
pair could be common-centroid. pfet_01v8's model bins break at W = 0.55, 1.0 and 3.0 um, so a
0.625 um half of the 1.25 um load fell into another bin than the schematic's device and the cmfb's
whole diodes, and the output common mode moved 0.1 V in the integrator bench on the extraction. The
loads were then left whole and side by side, which gave up the common centroid.

Every pfet is now one device of the schematic's width. In each row the two sides of every unit are
mirrored about the row's centre (A1 B1 B2 A2 for two units), the load row holds the cmfb's two diodes
at its centre, and dummies of the same width end each row, so every unit's pair and the diodes share
the row's centroid. A known-answer test finds every diffusion in the n-well of the three drawn cells
1.25 or 2.0 um tall. On the extractions, the integrator benches put the output common mode 2.1 to
6.5 mV below vcm at tt, ss_cold and ff_hot in all three cells.

Gate stubs of the lengthened trim switches
------------------------------------------

When the trim switches went from 0.15 to 0.18 um, the layout script still ended each switch's gate
stub where a 0.15 um gate's contact begins, 15 nm short of the new one. All 60 switches of integ2
then failed met1 spacing and minimum area, LVS found the trim lines without their gates, and with
those gates floating the integrator bench read a phase error of 9.7 deg at ff_hot. The stub now ends
at the contact placed from the switch's own length.

Joints of interleaved degeneration segments
-------------------------------------------

Once the units' resistor segments are interleaved, the segments of one resistor are no longer
neighbours, and the joints of different resistors overlap in height, so the one met1 and one met2
lane a side of the first band would short them. Each side's joints now take met2 lanes, as many as
overlapping joints need (eight a side for integ1's four units), and both ends of each resistor leave
on the left in met1 under the lanes. The first drawing of these lanes put their vias in 0.29 um met1,
which failed via.5a (0.085 um enclosure on two adjacent edges). The stubs are now 0.32 um wide.

Wiring of the three drawn nodes
-------------------------------

Once integ1 and integ3 were drawn, their extractions added capacitance across the outputs that their
arrays, typed for the schematic, did not give up. At 20 kHz and typical, with every input on vcm and
the common-mode loop closed, each extraction exceeded its schematic, whose array keeps the whole
fixed capacitor, by the amounts below, flat over the code within 4 fF (figures from the redrawn
cells). The fixed capacitor of each array is now that much smaller, and after the arrays were
retyped and redrawn each extraction lies within 0.02 % of its schematic at code 8.

.. list-table::
   :header-rows: 1

   * - Node
     - Added at codes 0, 8 and 15
     - Wiring capacitors across the pair
     - From outp and from outn to vss
   * - integ1 (C1)
     - 110.7, 109.7 and 109.0 fF
     - 36.1 fF
     - 117.7 and 104.2 fF
   * - integ2 (C2)
     - 188.6, 186.5 and 184.7 fF
     - 65.4 fF
     - 199.9 and 178.0 fF
   * - integ3 (C3)
     - 103.7, 102.6 and 101.9 fF
     - 34.3 fF
     - 112.0 and 97.5 fF

Replica of the loss read beside its switch
------------------------------------------

Once the test-mode loss was switched at both ends, the replica's current was read in the transient
through a source that meets a switch of about 13 kohm. The solver's voltage tolerance (reltol 1e-4 of
about 1 V) spans several nA in that switch, against the 1.5 nA that flows. The growth bench read the
loss as 648, 54 and 167 nS at tt, ss_cold and ff_hot, against 149, 139 and 163 nS from an AC analysis
of the same replica, and printed M of 1.16, 3.12 and 1.67 (``signoff sim signoff/filter.toml growth
--corner tt,ss_cold,ff_hot``, integ2 extracted, every other block schematic). The replica's
conductance now comes from an AC analysis at the normal-mode operating point of the same run.

Dead loop read near 1 at ss_cold
--------------------------------

With negres's tail held off (tests/faults/negres_tail_off.patch), the growth bench read M of 0.215,
0.988 and -0.414 at tt, ss_cold and ff_hot. At ss_cold the 1 mV supply step only moved V2 and V3 to
new DC values, with no ringing, and the energy about the first sample then stayed flat. The growth
run now nudges the loop differentially, with opposite 50 mV steps from 1 kohm into each side of V2
through 10 fF that stay in place, which leaves the equilibrium where it was (about 0.2 mV across C1).
The energy is taken about the equilibrium fitted from the ringing itself, which is where a decaying
loop settles and the centre that a growing one grows about. The log energy is averaged over each whole
period of V3 before its slope is fitted, because the energy of a loop whose loss sits on V2 alone
ripples at twice the oscillation frequency. The growth window ends at 2e-3 of the limit cycle's energy,
below about 8 mV on V2, where the pair's limiting does not yet slow the growth.

The same command as above then printed M of 1.721, 1.840 and 1.696 at tt, ss_cold and ff_hot, against
1.72, 1.82 and 1.70 from the earlier growth run, and on a copy with the fault applied 0.027, 0.140 and
-0.108.

Loss in band at V2 and V3
-------------------------

The nodes bench took each node's conductance at 1 mHz and code 8, and so missed two losses that grow
with frequency. The test-mode loss string hung on V2 in normal mode through one switch in its middle,
so each 3.36 Mohm half stood on V2 as an open RC line and added 0.12 nS at 20 kHz at tt. The off trim
switches, 0.42 / 0.15 um, leaked through their channels at 85 C: at ff_hot and code 0 V3's conductance
was 0.45 nS at 1 mHz and 0.93 nS at 16 kHz. The least in-band node gain was 54.3 dB against the 60.7 dB
that the 1 mHz figure showed. The loss string now has a transmission gate at each end and none in the
middle, so in normal mode no part of it hangs on V2. The switches' length was chosen from each
length's channel conductance at zero vds at ff and 85 C: 30.8 pS at l 0.15, 26.6 pS at 0.18, 134 pS at
0.25 and 91 pS at 1.0 (the halo implants raise the threshold of the shortest devices, so the leakage
is not monotonic in length), and 760 pS for the thick-oxide nfet. They are now 0.42 / 0.18 um, whose
on resistance loads a node by 8.5 pS a unit at ss_cold. Bench node_band prints each node's gain at
20 kHz, codes 0 and 15, from its admittance, under rows of at least 46 dB.

M at the hot crossings
----------------------

At ff, 85 C, 1.62 V with res and cap high, M was 1.526 nominal and 1.462 to 1.559 over eight
fixed-seed samples, and three samples fell below the project's floor of 1.5. negres's pair ran at
l 0.5 and 5 nA/um, deep in weak inversion, where its gm is I / (n UT), while the bias core at l 4 and
48 nA/um sets I0 nearer moderate inversion. The pair's gm then fell faster with temperature than I0
rose: the crossings record gave M of 2.07 to 2.09 at -40 C and 1.53 to 1.54 at 85 C. The pair is now
1.2 / 4 um at 21 nA/um (gm/id 24), near the core's inversion level, and the tail five sinks of I0 / 5
in place of six of I0 / 6. The growth bench then read M of 1.82, 1.79 and 1.87 at tt, ss_cold and
ff_hot and 1.67 to 2.00 at the four crossings, nominal (``signoff sim crossings/filter.toml growth``,
all three integrators extracted). ``make calibrate`` then refitted K from 1.1450 to 1.1484 and the
parasitic from 177 to 178 fF. Over five fixed-seed samples at each crossing (``make crossings-mismatch``) M was 1.60
to 2.03, at ff, 85 C, 1.62 V 1.615 to 1.709, and every trimmed sample started its oscillation and
counted within 0.79 % of its edge.

Second band's banks not landed
------------------------------

The 5 kHz band's banks were drawn in all three integrators (DRC and LVS clean, their phase rows met,
C(5 kHz)/C(20 kHz) of 3.992 to 4.008 at every code at tt on the extractions), and the band's trimmed
response met its scaled mask at tt, ss_cold and ff_hot and eight mismatch samples (edge 4.89 to
5.13 kHz). With them every self-test of the filter ran about 1.9 times longer: 193 s a run against
103 s in the last CI run, and the run of ``.ci/run`` passed 30 minutes before its specification check
ended. A transmission gate on each bank unit had first doubled the simulated transistors (528 to
1,170); one switch set for each group of units brought that down, and KLU for the transients saved a
quarter, but the self-test at tt, run alone, still took 155 s with KLU, against 116 s with the bank
switches taken out of that netlist and 78 s (KLU) or 114 s (the default solver) for the design without
banks, all with the same count within 6 cycles. An nfet alone does not serve as the bank switch (36 kohm um at 0.81 V and
25 Mohm um at 1.01 V at ss_cold), so each plate needs the transmission gate. The banks are therefore
not in the design yet, and the band stands in signoff/pending. The growth bench's damper also failed
to hold the 5 kHz band's fourfold loop quiet before its record, so M had no value in that band.
