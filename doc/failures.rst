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

Loss of the self-test loop
--------------------------

The plan expected the loop's loss to be the units' output conductance, with negres sized for M of 1.5
to 3 against it. With cascoded units that loss is a few hundred picosiemens a side, so M would be in
the thousands and the amplitude would be set by the units clipping, not by Gm/C. The termination unit
of integ1 now stays connected in test mode and is the defined loss: M is negres's conductance over one
unit's Gm. Both follow 1/R of the constant-gm bias, so M holds over the corners. A dead negres then
lets the kick decay at Gm/(2 C1), about 79,000 per second, so it is never counted as a start.

Trim array capacitance
----------------------

The first version of the code law counted each grounded branch at half its capacitance, where two
grounded sides in series give a quarter each. The known-answer test of the netlisted array found it
(5.76 pF across the code range against 2.88 pF).

Oscillation start taken from the first edge
-------------------------------------------

osc_start was first the time of osc_out's first rising edge after enable. The comparator's output
rises 0.6 us after enable, as it wakes, long before the loop has grown, so that figure said nothing
about the oscillation. The start is now the time at which the V3 envelope over one period first
reaches 90 % of its level at the start of the count (24 to 48 us at the three corners).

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
amplitude rises with absolute temperature, so with M of at least 1.5 it measured 128 to 162 mV (V3: 94
to 118 mV) over the corners and crossings. Meeting 120 mV would need M near 1.3, below the floor that
shows a sustained oscillation. The limiting pulls f_osc about 3 % below Gm / (2 pi sqrt(C1 C2)). The
calibration at typical takes that pull into K (1.174, against 1.129 for an ideal loop), and what is left
of it over the corners stays inside the count error: 0.08 % at tt, 1.14 % at ss_cold and 0.58 % at
ff_hot (specification: 3 %). Amplitude control on negres's tail would remove most of the pull; it is
not built.
