Self-test counter
=================

osc_counter (rtl/osc_counter.sv) measures the self-test oscillation for the test procedure. It counts
tester-clock cycles over 16 periods of osc_out, after skipping the first 8, and raises done with the
count. A timer that runs from start ends a measurement that never completes, with done and a count of
all ones (262,143). The module is synthesisable SystemVerilog for sky130_fd_sc_hd. In the analog
benches it runs inside ngspice through d_cosim and Icarus on a 1 MHz tester clock, wrapped by
rtl/osc_counter_cosim.sv into one input vector (osc, start, rst_n, clk) and one output vector (done,
count17 to count0), which ``make counter`` builds.

The count and the timer are 18 bits wide for the 5 kHz band (band_5k high). At a 20 MHz tester clock
16 periods of its slowest accepted oscillation (2.5 kHz) take 128,000 cycles, which 16 bits cannot
hold.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 66

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - tester clock, 0.25 to 20 MHz
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low, which clears every register
   * - start
     - input
     - 1
     - measurement enable, driven from test_en. Low clears the measurement, and a rising edge starts a
       new one.
   * - osc
     - input
     - 1
     - osc_out of the comparator
   * - count
     - output
     - 18
     - clock cycles over 16 periods of osc, or all ones (262,143) after a timeout
   * - done
     - output
     - 1
     - high while count holds the result, until start falls

The parameter TIMEOUT (262,143) sets the timer's length in clock cycles.

Measurement
-----------

start passes a two-flop synchroniser. osc passes a two-flop synchroniser and a third flop for its edge
detector. Rising edges of osc are numbered from 0 at the first one seen after start, and the window
opens on the cycle that sees edge 8 and closes on the cycle that sees edge 24. count is therefore the
number of clock cycles from edge 8 to edge 24, within one cycle of 16 periods, and

::

    f_osc = 16 f_clk / count

The synchronisers set the latencies below. Clock edges are counted from the first rising edge of clk
after the event, which is edge 1.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Effect
   * - start rises
     - the timer starts on edge 3
   * - osc rises, with start high when edge 1 samples it
     - the rising edge is counted on edge 3
   * - edge 24 of osc
     - done rises on edge 3, 2 to 3 cycles after the edge of osc
   * - start falls
     - count, done, the timer and the edge count are cleared together on edge 3, and held until then
   * - rst_n falls
     - every register is cleared at once

Timeout
-------

The timer counts every cycle from the start of the measurement. When it reaches TIMEOUT the
measurement ends with done and a count of all ones, on clock edge 262,145 after start rises. That is
262,144 to 262,145 cycles after start: 13.1 ms at 20 MHz, 262 ms at 1 MHz and 1.05 s at 0.25 MHz. A
comparator that never toggles, sticks high or stops therefore still ends in done, and the procedure
rejects the saturated count.

At 20 MHz the timeout limits how late the oscillation may start. Edge 24 must come within 13.1 ms of
start, so at the slowest accepted f_osc (2.5 kHz in the 5 kHz band, 9.6 ms for 24 periods) the first
edge must follow start within 3.5 ms. The 20 kHz band's self-test oscillation is established within
0.4 ms.

Synchronisers
-------------

start enters a single flop, and every register of the measurement is cleared from the synchronised
start alone. A start edge near the clock edge can only move the whole measurement by one cycle. It can
never clear the timer and the edge count in different cycles, which an unsynchronised start could
(design review, case V9).

An edge of osc is seen only if a clock edge samples it. A glitch or bounce on osc that no clock edge
samples has no effect, and every one that is sampled as a rise moves the numbering of the later edges
by one. Chatter that is sampled early in the skip therefore leaves a window of 16 clean periods. A
sampled bounce close to edge 8 can open the window on the bounce itself, and then the count no longer
spans 16 periods.

A reset released while osc is high makes the edge detector see a rise on edge 3, which the counter
numbers as its edge 0. That edge lies in the skip, so the count still spans 16 periods.

Testbench
---------

tb/counter_tb.sv drives osc_counter from a behavioural model of the oscillator and comparator
(tb/oscillator_model.sv). The model starts 300 us after its enable and runs at a set period, with a
fixed-seed Gaussian jitter of 0.1 % of the period (rms) on every edge. It can stick low or high, stop
after a number of periods, or chatter with one or two bounces after every edge and a glitch an eighth
of a period later. No edge of the model is placed on a whole nanosecond, where the clock edges lie, so
every value that a flop samples is defined.

Every case has two known answers. The bench computes a reference from what the first flop of each
synchroniser samples on every clock edge, which gives the exact count and the clock edge of done. The
model alone gives the second. The count must lie within one cycle of 16 model periods and done must
rise 2 to 3 cycles after the model's edge 24, or for a timeout the count must be all ones with done
262,144 to 262,145 cycles after start. On every falling clock edge the bench also checks that the timer
is never zero beside a nonzero edge count, count or done. After every fall of start it checks that
every register is cleared on the third clock edge and that a result is held until then. Each miss is
listed, and the bench prints ``failures = N``.

The start phase is swept on both clocks over 13 offsets after a rising clock edge (1, 2 and 3 ps,
every eighth of the period, and 3, 2 and 1 ps before the next edge). Each offset runs a measurement
at 26 kHz, a fall of start, and a timeout with osc stuck low. The timeout of the sweep runs on a copy
of the counter with TIMEOUT = 2000, beside the full counter, to keep the run short. Icarus is a
zero-delay simulator, so the sweep cannot show metastability. It shows that a start edge at any phase
is taken on one clock edge and that the measurement then starts and stops as a whole.

The cases with jitter take the ends and the middle of the 20 kHz band's window (10, 20 and 26 kHz),
and the typical self-test frequency (16 MHz / 1007, 15.89 kHz).

.. list-table:: cases with jitter, and the counts of the run under Results
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - 1 MHz clock
     - 20 MHz clock
   * - 10 kHz
     - 1600
     - 31,995
   * - 15.89 kHz
     - 1007
     - 20,139
   * - 20 kHz
     - 800
     - 15,998
   * - 26 kHz
     - 615
     - 12,308
   * - osc stuck low, osc stuck high, osc stopping after 5 periods
     - all ones at 262,144.4 cycles
     - all ones at 262,144.4 cycles
   * - chatter in periods 0 to 3 of the skip
     - 800, 3 of 17 pulses sampled
     - 16,000, 2 of 20 pulses sampled
   * - chatter in periods 0 to 7 of the skip (reference only)
     - 650, 7 of 39 pulses sampled
     - 15,999, 1 of 39 pulses sampled
   * - start dropped mid-count and raised, osc stopping with it
     - 800
     - 16,001
   * - start dropped mid-count and raised, osc running on
     - 615
     - 12,307
   * - rst_n asserted mid-count, released with osc low and with osc high
     - 800 and 800
     - 15,999 and 15,999
   * - start swept over 13 phases, 26 kHz
     - 615 to 616
     - 12,304 to 12,310
   * - start swept over 13 phases, timeout on the copy
     - just over 2001 to 2002.0 cycles
     - just over 2001 to 2002.0 cycles

The cases of the two bands run without jitter, at the slowest, nominal and fastest f_osc of each band
and at 0.25, 1 and 20 MHz. Each has a third known answer, written into the bench: the count worked out
by hand from the start offset (0.37 of a clock period plus 0.123 ns after a rising clock edge), the
model's 300 us delay and its period. The count is the number of rising clock edges after the model's
edge 8 up to its edge 24, so where 16 periods are not a whole number of cycles it is rounded up or down
by that offset. The counts below are the bench's known answers, and the run gave every one of them.

.. list-table:: cases of the two bands, without jitter
   :header-rows: 1
   :widths: 25 25 25 25

   * - f_osc
     - 0.25 MHz clock
     - 1 MHz clock
     - 20 MHz clock
   * - 10 kHz (20 kHz band, slowest)
     - 400
     - 1600
     - 32,000
   * - 16 kHz (20 kHz band, nominal)
     - 250
     - 1000
     - 20,000
   * - 26 kHz (20 kHz band, fastest)
     - 154
     - 615
     - 12,307
   * - 2.5 kHz (5 kHz band, slowest)
     - 1600
     - 6400
     - 128,000
   * - 4 kHz (5 kHz band, nominal)
     - 1000
     - 4000
     - 80,000
   * - 6.5 kHz (5 kHz band, fastest)
     - 615
     - 2461
     - 49,231

Three more cases run at 20 MHz without jitter. A period of 65,535 x 50 ns / 16 (4.883 kHz) must count
exactly 65,535 and end on edge 24, because that count was the timeout of the 16-bit counter. A 2.5 kHz
oscillation whose first edge comes 3 ms after start must count 128,000, and one whose first edge comes
4 ms after start must time out (all ones at 262,144.6 cycles).

The chatter pulses are 1 to 250 ns long at 1 MHz and 1 to 12 ns long at 20 MHz, so that some are
sampled and some are not, and a case in which none or all are sampled is a miss.

Reset test
----------

tb/counter_reset_tb.sv runs 40 trials from seed 7. Trials 0 and 1 hold every input at x and at z, and
the others drive each input to 0, 1, x or z at random times. In each trial the inputs wander with
rst_n among them, rst_n is then asserted while the others wander on, and the inputs become known
(clock running, start and osc at random levels). After rst_n is released, count and done are checked
on every falling clock edge and on every change, through 100 cycles of random osc levels and one
complete measurement. Each unknown output is listed once a trial, and the test prints
``unknown_outputs = N``.

The test runs on the RTL and on osc_counter mapped by Yosys to its generic gates (``synth``, simulated
with Yosys's simcells.v). An if statement in the RTL treats an unknown condition as false and can hide
an unknown state, which the gates propagate as the chip would leave it undefined.

Test procedure
--------------

ladder/trim.py turns the count into a code (``python3 -m ladder.trim COUNT --clock HZ``). It takes the
band and the counter's width as inputs, refuses a count of 0 and every count from all ones at that
width upwards, and accepts only the f_osc window of the band.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Option
     - Default
     - Meaning
   * - --clock
     - 1e6
     - tester clock in Hz
   * - --band
     - 20k
     - 20k (f_osc 10 to 26 kHz) or 5k (f_osc 2.5 to 6.5 kHz)
   * - --width
     - 18
     - the counter's width in bits, whose all-ones count is the timeout
   * - --count-5k, --window
     -
     - the 5 kHz band's count at the same clock and the accepted range of its ratio to COUNT

K and the fixed node capacitance are fitted for each band. The 20 kHz band's are the top-level k and
parasitic_farad of ladder/calibration.json, and the 5 kHz band's go under band_5k in the same file.
That entry does not exist yet, because the 5 kHz self-test is not built, so the procedure refuses the
5 kHz band with an error and gives no code. ``make calibrate`` rewrites the whole file, so a band_5k
entry must be fitted again after every change to the netlist.

The ratio check (band_ratio) divides the 5 kHz band's count by the 20 kHz band's and rejects the die
when the ratio lies outside the window given, printing the ratio (``ratio = 3.9400``) either way. The
window itself is set from the corners and mismatch samples once the banks are built.

Results
-------

bench counter (benches/counter.py) builds both benches from source with iverilog, runs them in vvp,
and prints both figures. It exits non-zero if a tool is missing, a build or a run fails, or a figure
is missing or garbled.

.. list-table:: ``signoff sim signoff/filter.toml counter --corner tt``, signoff 1.6c, Icarus 13.0, Yosys 0.69, 2026-12-25, 18-bit RTL
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Figure
     - Limit
     - Result
   * - logic_bench
     - counter.failures
     - at most 0
     - 0, in 73 cases
   * - logic_reset
     - counter.unknown_outputs
     - at most 0
     - 0, on the RTL and on the gates

The planted fault tests/faults/counter_window_early.patch opens the window on edge 7. It still applies
to the 18-bit RTL unchanged. On a patched copy of the project ``python3 -m benches.counter`` gave
failures = 150, with every measured count 17 periods long, and unknown_outputs = 0.

Layout
------

The counter is placed and routed by the stock OpenROAD flow (flow/, ``make flow``) on a 20 MHz clock,
with setup timed at the ss_100C_1v60 library and hold at ff_n40C_1v95, both derated by 5 %. The
routed layout is drawn in doc/counter_layout.png.

.. list-table:: ``signoff sim signoff/filter.toml flow --corner tt``, signoff 1.6c, 2026-12-25, 18-bit RTL
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Limit
     - Result
   * - flow.violations (routing DRC, antenna and KLayout DRC)
     - at most 0
     - 0
   * - flow.setup_slack_ns, slow corner
     - at least 0 ns
     - 4.382 ns
   * - flow.hold_slack_ns, fast corner
     - at least 0 ns
     - 0.086 ns
   * - flow.cells (standard cells, taps included)
     -
     - 333
   * - standard-cell area
     -
     - 2821 um2
   * - core and die area
     -
     - 5675 and 6355 um2 (49.7 % utilisation)

The picture was drawn from that run's GDS by ``doc/layout_picture.py counter``.

Analog self-test
----------------

The 18-bit wrapper was run in ngspice through d_cosim after ``make gmid counter layout``:
``signoff sim signoff/filter.toml trimmed --corner tt --samples 0`` (2026-12-25, the three integrators
extracted, the other blocks as schematics). It counted 1014 cycles at the test code (f_osc 15.779 kHz),
within 0.38 cycles of the edges of osc_out, and the procedure picked code 6, with a trimmed -1 dB
frequency of 19.889 kHz and a count error of 0.115 %. Every row of the bench was met. The mismatch
samples of that bench were not run.
