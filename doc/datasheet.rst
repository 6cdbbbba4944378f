orchard-ladder datasheet
========================

orchard-ladder is a trimmable anti-alias low-pass filter for SKY130. It is a third-order Butterworth
response with its -1 dB edge at 20 kHz, built as the fully differential Gm-C leapfrog simulation of a
doubly terminated LC ladder. A self-test mode turns the ladder's tau, 2 tau loop into an oscillator
whose frequency is set by the same Gm/C as the edge. The digital core counts that oscillation against
the tester clock, and the test procedure turns the count into a 4-bit code that trims all three
integrating capacitors.

Description
-----------

Three integrators hold the ladder's states. V2 is the voltage on C1, V3 the current in L2 and V4 the
output, the voltage on C3. Every integrator input is the same transconductor unit (Gm about
630 nA/V), a degenerated nfet_01v8_lvt pair with telescopic cascodes, so every ratio of the response
rests on matching. The input transconductor is two units in parallel, which restores the ladder's
-6 dB.

::

    C1 dV2/dt = Gm (2 Vin - V2 - V3)
    C2 dV3/dt = Gm (V2 - V4)
    C3 dV4/dt = Gm (V3 - V4)

::

                 +--------+     +--------+     +--------+
     inp/inn --->| integ1 |---->| integ2 |---->| integ3 |---> outp/outn
      (2 Gm)     |  V2    | V2  |  V3    | V3  |  V4    |
                 |  C1    |<----|  C2    |<----|  C3    |
                 +--------+ V3  +--------+ V4  +--------+
                     ^                 |
       test mode:    |                 +--> comparator ---> osc_out
       negres and a 4/Gm loss on V2, kick from test_en's buffer

      bias (constant gm, vcm)   trim t3..t0 (all three arrays)   test_en

Each integrator has its own common-mode feedback, built from two differential pairs, and a 4-bit
binary capacitor array of cap_mim_m3_1 switched to vss by nfet switches. A beta-multiplier
constant-gm reference with start-up sets the units' current, so Gm tracks the res_high_po
degeneration, and it also provides the common-mode reference vcm (about 1.05 V). The trim code on
t3..t0 sets C1, C2 and C3 together.

In test mode (test_en high) transmission gates move the input units, integ1's termination and
integ2's V4 feedback unit onto vcm. A 4/Gm loss of res_high_po and a cross-coupled pair (negres) are
switched across V2, so the loop sustains an oscillation near 16 kHz at code 8. The rising edge of
test_en kicks V2 through a 0.1 pF capacitor driven from a buffer, and the hysteretic comparator squares
V3 onto osc_out. In normal mode the buffer holds the kick capacitor at vss and the comparator is off
with osc_out low.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input, common mode at vcm, driven from 10 kohm
   * - outp, outn
     - output
     - differential output, 2 pF a side
   * - vcm
     - output
     - common-mode reference for the driving stage, which must only sense it
   * - t3, t2, t1, t0
     - input
     - trim code, full-swing logic, t3 the most significant bit
   * - test_en
     - input
     - self-test enable, full-swing logic, active high
   * - osc_out
     - output
     - squared V3 in self-test, low otherwise
   * - vdd, vss
     - supply
     - analog supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Source resistance, each input
     -
     - 10
     -
     - kohm
   * - Load, each output to vss
     - 1.5
     - 2
     - 2.5
     - pF
   * - Input, differential, for HD3 of at most -36 dBc
     -
     - 200
     -
     - mVpp
   * - Input common mode
     -
     - vcm
     -
     -
   * - Tester clock during self-test
     - 1
     -
     - 20
     - MHz

Electrical characteristics
--------------------------

The characteristics are taken after trim, with the code found by the test procedure at each corner's
own supply and temperature. The corners are tt (27 C, 1.80 V), ss_cold (ss, -40 C, 1.62 V, res and
cap high) and ff_hot (ff, 85 C, 1.98 V, res and cap low). Mismatch rows add five fixed-seed samples at
each corner. HD3 is taken at tt only, and supply rejection over ten fixed-seed mismatch samples at tt
alone. Noise is an estimate from ``.noise``. Every block is simulated as transistors, with the three
integrators extracted from their layouts, the other blocks from their schematics, and estimated wire
loads between the integrators at the top level.

.. include:: characteristics.rst

The figures at the crossings of process, temperature, supply and passives are recorded in
doc/crossings.rst and, with five mismatch samples at each, in doc/crossings_mismatch.rst; the peak
states with the devices' saturation margins in doc/peak.rst.

Load, input range and offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``make range`` (doc/range.rst, transistors, the three integrators extracted): with 1.5, 2 and
2.5 pF on each output the trimmed response met the mask (passband, stopband and edge rows) at tt,
ss_cold and ff_hot. The edge moves with the load, from 19.968 kHz at 1.5 pF to 19.771 kHz at 2.5 pF at
tt, and the gain at 120 kHz from -40.6 to -41.7 dB. Loads outside 1.5 to 2.5 pF were not run. At ss,
85 C, 1.62 V with res and cap high, HD3 at 2 kHz was -67.6 dBc at 200 mVpp differential, -45.3 dBc
at 600 mVpp and -36.5 dBc at 800 mVpp, and -28.1 dBc at 1000 mVpp. This corner is not the worst for
distortion: an 800 mVpp input fails -36 dBc at tt and at -40 C, so no input range beyond 200 mVpp is
given. Over the 30 fixed-seed mismatch samples of ``make mismatch`` at tt, the differential output
offset had a sigma of 8.85 mV and ranged from -19.7 to +15.4 mV; the nominal netlist has none.

.. figure:: response.png

   Trimmed magnitude response at the three corners with the mask (transistors, integrators extracted,
   the run named under Electrical characteristics), drawn by doc/plots.py.

.. figure:: noise.png

   Differential output noise density at the three corners, from ``.noise`` (same run), drawn by
   doc/plots.py. The shaded band is the 100 Hz to 100 kHz integration range.

Test procedure
--------------

The self-test runs once at wafer or final test, at the die's own supply and temperature. The digital
core's counter (doc/counter.rst) measures the oscillation, and the tester computes the code.

1. Apply the supply and wait for the bias to settle (100 us after the supply ramp ends). Set
   t3..t0 to the test code 8 and hold test_en low.
2. Run the counter's clock from the tester (clk, 1 to 20 MHz) and release its rst_n on that clock.
   The counter has no reset synchroniser, and the flow times the release as an input of clk.
3. Raise test_en. The counter's start follows test_en through a two-flop synchroniser. The
   oscillation is established within 0.4 ms at every corner and mismatch sample of the run named
   above.
4. The counter skips the first 8 rising edges of osc_out and counts tester-clock cycles over the
   next 16 periods. It then raises done with the count. Hold test_en high until done. With the
   slowest accepted oscillation (10 kHz) this takes 2.8 ms at most.
5. Lower test_en, read the count and compute the code as below, then drive the code on t3..t0 (from
   the core's trim register) for normal operation.

The code follows from the count by

::

    f_osc     = 16 f_clk / count
    f_pred(k) = K f_osc C(8) / C(k)
    code      = the k of 0 to 15 whose f_pred(k) is nearest f_target = 20.060 kHz

where C(k) is the differential capacitance of the C1 array at code k, read from its netlist, plus a
fixed node capacitance of 178 fF, and K = 1.14839. K and the fixed capacitance are fitted by
``make calibrate`` on the netlist that the acceptance benches simulate (the three integrators
extracted), and they must be fitted again whenever a block or an integrator's layout changes. The
target lies 0.30 % above 20 kHz so that, after a trim at 27 C, the model's drift at tt (+2.58 % at
-40 C and -3.18 % at 85 C) puts the two ends of the range equally far either side of 20 kHz. The procedure is ladder/trim.py
(``python3 -m ladder.trim COUNT --clock HZ``).

The procedure returns no code and raises an error in three cases:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Condition
     - Meaning
     - Tester action
   * - count of 0
     - the counter saw no oscillation edge
     - reject the die
   * - count of 262,143 (all ones at the counter's 18 bits)
     - the counter's timeout (262,143 clock cycles) ended the measurement before 24 edges
     - reject the die
   * - f_osc outside 10 to 26 kHz
     - the oscillation is outside the range that the trim can correct
     - reject the die

At a 1 MHz tester clock the typical count is 1014 (f_osc 15.78 kHz), which picks code 6. The count
error, the difference between the edge that the count predicts and the trimmed edge, is listed under
Electrical characteristics. At a 20 MHz clock the count is twenty times larger and the timeout
(13.1 ms) still exceeds the slowest accepted measurement.

.. figure:: selftest.png

   Self-test at tt and code 8: V3 (differential) and osc_out from test_en's rising edge at 60 us until
   done (transistors, integrators extracted, the run named under Electrical characteristics), drawn by
   doc/plots.py.

Trim table
----------

.. include:: trim_table.rst

Temperature drift
-----------------

The code is set once at 27 C. The edge then follows the res_high_po degeneration over temperature,
because the constant-gm bias makes Gm track 1/R while the MIM capacitors barely move. The procedure
aims the trim at 20.060 kHz, 0.30 % above 20 kHz, so that the model's drift at tt (+2.58 % at -40 C,
-3.18 % at 85 C) leaves the two ends of the range equally far either side of 20 kHz. The code's step
(up to 6.3 %) and mismatch still spread the trimmed edge about that aim. The lowest and highest
trimmed samples of ``make mismatch`` (19.633 and 20.154 kHz at 27 C) were followed over temperature:
on the transistors the lowest read 19.072 kHz at 85 C and the highest 20.762 kHz at -40 C, and both
met the mask (passband gain at least -0.727 dB to 18 kHz, at most -40.0 dB at 120 kHz) at -40 and
85 C. Between those ends the edge follows the model's curve below.

.. include:: drift.rst

.. figure:: drift.png

   Trimmed -1 dB frequency from a single 27 C trim at each process corner and for the lowest and
   highest trimmed samples at tt: the model's curves (the samples' carried by the model's drift at tt)
   and the transistors' spot checks at -40 and 85 C, with the edge row's limits of 19 and 21 kHz, from
   ``make drift``, drawn by doc/plots.py.

Layout, area and supply current
-------------------------------

The three integrators are drawn (layout/integrator.py) and extracted, and each passes DRC with zero
errors and LVS in its own ``signoff run signoff/integN.toml``. signoff's DRC notes that antenna rules
are not run, and that density rules run only on cells marked for them, which these cells are not. The
three integrators, the ladder's drawn part, take 113,153 um2 together. The bias, negres, the
comparator, the transmission gates, the kick buffer, the test-mode loss and the top-level wiring are
not drawn yet, so the filter's whole area is not known from a layout; the top level carries
estimated wire loads between the integrators (16 fF a side on V2, 24 fF on V3 and 13 fF on V4).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - integ1
     - 186.7 by 216.6 um
     - 40,453 um2
   * - integ2
     - 158.7 by 266.5 um
     - 42,298 um2
   * - integ3
     - 165.5 by 183.7 um
     - 30,402 um2

The counter is placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd
(``make flow``): 333 cells, taps included, on a die of 6,355 um2, with its timing and
violations listed under Electrical characteristics (doc/counter.rst has the detail).

.. figure:: integrators_layout.png

   integ1, integ2 and integ3 from the left, as layout/integrator.py draws them (``make layout``), rendered by
   doc/layout_picture.py.

.. figure:: counter_layout.png

   osc_counter as routed on sky130_fd_sc_hd by the OpenROAD flow (``make flow``), rendered by
   doc/layout_picture.py.

The supply current with the test mode off is listed under Electrical characteristics (typical only).
In test mode negres and the comparator add their own current, which the self-test benches do not
report.
