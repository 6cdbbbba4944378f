Model
=====

The model (``ladder/model.py``) is the leapfrog's state equations, filled in with parameters that
bench ``model`` (``benches/model.py``) takes from block simulations at the same corner and trim code.
At each corner the bench runs the self-test, takes the code that the test procedure picks, simulates
the blocks at that code through signoff's header and netlist (the three integrators as extracted from
their layouts, every other block as its schematic), writes the parameters to ``model_parameters.json`` in its run
folder, and prints the model's figures. It then simulates the transistors' trimmed response at that
code, exactly as bench ``trimmed`` does, and prints the model's -1 dB frequency against it. Like every
bench that trims, it fails on a calibration fitted on another netlist.

Equations
---------

Each state node k (V2, V3, V4) obeys, with every quantity differential::

    Y_k(f) V_k = sum over the pairs u that drive k of  s_u n_u g_u(f) T_u(f) V_r(u)

    Y_k(f) = G_k(f) + j 2 pi f C_k(f)
    g_u(f) = gm_u exp(j phi_u f / 20 kHz)

where n_u units share the input pair u, s_u is its sign (a crossed pair reads minus), r(u) is the
state or the input that it reads and T_u is the transfer of the path from that state to the pair
(1 where the pair sits on the state). The output is V4. With ideal units and G_k = 0 these are the
state equations of the README.

.. list-table:: input pairs
   :header-rows: 1

   * - Pair
     - Drives
     - Reads
     - s
     - n
     - Path
   * - integ1.in
     - V2
     - input
     - +1
     - 2
     - the fixture's 10 kohm and the input gates
   * - integ1.term
     - V2
     - V2
     - -1
     - 1
     - the termination gates
   * - integ1.v3
     - V2
     - V3
     - -1
     - 1
     - none
   * - integ2.v2
     - V3
     - V2
     - +1
     - 1
     - none
   * - integ2.v4
     - V3
     - V4
     - -1
     - 1
     - the V4 feedback gates
   * - integ3.v3
     - V4
     - V3
     - +1
     - 1
     - none
   * - integ3.term
     - V4
     - V4
     - -1
     - 1
     - none

Output noise power is carried to V4 by each pair's own transfer::

    S_out(f) = sum over u of |g_u(f) Z_k4(f)|^2 (n_u S_u(f) + n_u^2 P_u(f))

where Z_k4 is the transimpedance from node k to V4, S_u is one unit's own input-referred density and
P_u is the noise that the path brings to the pair, which its n_u units share. It is integrated from
100 Hz to 100 kHz as the transistors' .noise is.

Mismatch enters the model from three sources, independent of each other: each unit's gm spreads on its
own by sigma_gm; every unit's gm moves together by sigma_common, the spread of the one bias block that
they share; and each node's capacitance spreads by sigma_Ck, its trim array's own. With S_u the
sensitivity d ln f1dB / d ln gm of one unit of pair u, L_u that of the self-test's frequency (one half
for each unit of the tau, 2 tau loop, integ1.v3 and integ2.v2, and zero otherwise), S_k the sensitivity
d ln f1dB / d ln C_k, and M_k that of the self-test's frequency (minus one half for C1 and C2, zero for
C3)::

    sigma_edge^2  = sigma_gm^2 sum over u of n_u S_u^2 + sigma_common^2 (sum over u of n_u S_u)^2
                    + sum over k of (sigma_Ck S_k)^2
    sigma_count^2 = sigma_gm^2 sum over u of n_u (L_u - S_u)^2 + sigma_common^2 (sum over u of n_u (L_u - S_u))^2
                    + sum over k of (sigma_Ck (M_k - S_k))^2

sigma_edge is the spread of the -1 dB frequency at a fixed code, and sigma_count that of the count
error (predicted less simulated edge). A spread that every unit shares moves the count and the edge
nearly alike, so it adds much to sigma_edge and little to sigma_count. The edge is the absolute -1 dB
frequency, so the input pair and the terminations move it through the passband gain as well as
through Gm/C, and the single-unit sensitivities at tt range from -1.14 (each termination) to +1.22
(integ2.v2).

What the model's mismatch does not hold: the offsets of the units and the cmfb (which move operating
points, not gm, to first order), the spread of the test-mode loss and of negres (which move M, not
f_osc, to first order), and any correlation between sources. ``make mismatch`` (doc/mismatch.rst)
compares the model's sigma_edge with the transistors' edge at a fixed code and its sigma_count with
the trimmed count error over the same fixed-seed samples at tt. Agreement there within 20 % tests the
sum of the sources at tt, to the resolution of the sample count; it does not test each source on its
own, the other corners, or the tails of the distribution.

Parameters
----------

Every deck is a block simulation at the corner of the run. The node decks follow the netlists: each
takes its integrator, every part of the top level on its nets (and on the nets behind them, short of a
bias, control or other state), and the input of every integrator that reads the node, whose outputs
are held at vcm.

.. list-table:: where each parameter comes from
   :header-rows: 1

   * - Parameter
     - Deck
     - Taken as
   * - gm_u, phi_u
     - the node deck of the pair's node
     - node held at vcm, each pair driven alone: the current into the node at 10 Hz over the count,
       and its phase at 20 kHz against its sign
   * - G_k(f), C_k(f)
     - the node deck
     - node driven differentially from 10 Hz to 1 MHz: the real part of its admittance and the
       imaginary part over 2 pi f
   * - T_u(f), P_u(f)
     - the node deck of the state read (for integ1.in, a deck of the input driven from the fixture's
       source)
     - the pair's voltage over the state's with the node driven, and the pair's noise voltage with the
       node held
   * - S_u(f)
     - the node deck of the pair's node
     - the noise current into the held node, shared equally by the node's units and referred to their
       inputs by gm
   * - sigma_gm
     - 100 separate gm_unit instances on one bias block, each with its own cmfb, outputs held, mismatch
       on with seed 11 in that deck alone
     - sample standard deviation (n - 1) over the mean of their gm at 1 kHz
   * - sigma_common
     - 60 gm_unit instances, each with a bias block and cmfb of its own, in six decks of ten (seeds 12
       to 17)
     - the spread of their gm less that of units on one bias, in power: sqrt(s_separate^2 - sigma_gm^2)
   * - sigma_Ck
     - 20 copies of each trim array at the code, mismatch on with seed 31, each across its own AC source
     - sample standard deviation (n - 1) of each copy's capacitance at 20 kHz, over the node's C_k

C_k and G_k come from the simulation of the whole node, not from a sum of parts. They hold the array
at the code, the three integrators' extracted wiring and the top level's wire estimates, the drains of
the node's units and the gates of the units that read it, the cmfb's inputs and feed-forward
capacitors, negres, the test-mode loss and its gate, the kick capacitor and its buffer, the comparator
and, at V4, the fixture's 2 pF loads. G_k rises above a few kilohertz (0.56 nS at 10 Hz and 0.70 nS
at 20 kHz at V2, tt), so the model keeps both as tables. Every unit of a node has the same share of
the node's noise. At tt the noise power of V2 was within 1.7 % of four lone units' (at 100 kHz, and
within 0.02 % below 10 kHz) and that of V4 within 0.01 % of two, so the cmfb, negres and the loss add
little. sigma_gm, sigma_common and sigma_Ck are taken on schematic blocks and applied to the drawn ones too.

The bench also simulates a lone schematic unit (its gm, output conductance, input capacitance and a
thermal and flicker fit of its input-referred noise) and each schematic array alone at the code and at
code 8. These are printed with the figures and do not enter the model.

Figures
-------

The figures below are from bench model at each corner of the sign-off's run, with the three
integrators extracted from their layouts. The model's -1 dB frequency is read from its gain at the
points of the transistors' sweep (40 a decade), as the transistors' is, and the model's stopband is
its gain at 120 kHz.

.. include:: model_figures.rst

The design review's case R1 (node losses of 0.04, 0.02 and 0.02 of gm at V2, V3 and V4, every
capacitor scaled together to put the edge at 20.0 kHz) gives -37.93 dB at 120 kHz in the model, as
the review found (``tests/test_model.py``).

The sensitivities behind the mismatch figures were checked on the transistors at tt, code 6, with one
unit's degeneration lengthened by 1 % (its gm 0.77 % lower). For integ3's termination the trimmed
response's edge rose by 0.82 % (the model: 0.88 %) and the self-test's count did not move. For
integ1's V3 feedback unit the edge rose by 0.29 % (the model: 0.28 %) and the count rose by 4 in 1007,
so f_osc fell by 0.40 %. Those checks ran before integ1 and integ3 were drawn. The mismatch figures
are compared with the transistors over 30 fixed-seed samples at tt in doc/mismatch.rst: the model's
edge sigma lay 15 % above the transistors' and its count-error sigma 9 % below.

Another temperature or code
---------------------------

``python3 -m benches.model --code N`` leaves the self-test out and simulates the blocks at code N,
and ``--response`` adds the transistors' response at that code. Run as a command bench through signoff
with ``--at temp=T`` it gives the model at any temperature from one trim code, and
``ladder.model.load(path)`` reads the parameters that it wrote. At tt, code 6 and 85 C it gave
19.278 kHz against 19.275 kHz on the transistors.

Planted fault
-------------

``tests/faults/tgate_standard_vt.patch`` builds the transmission gates from nfet_01v8 and pfet_01v8
in place of the low-threshold devices, and its build calibrates the procedure again on the changed
netlist. The gates in the input, termination and V4 feedback paths then lag those pairs by 1.7 to
2.9 degrees at 20 kHz at ss_cold, and the model's trimmed -1 dB frequency there leaves the
specification's 19 to 21 kHz (row model_edge).

.. list-table:: model with and without the fault, from signoff's fault run
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - code, without and with
     - 6, 6
     - 2, 1
     - 11, 11
   * - -1 dB frequency, model (kHz)
     - 19.917, 19.937
     - 20.523, 22.932
     - 19.953, 19.956
   * - -1 dB frequency, transistors (kHz)
     - 19.914, 19.933
     - 20.520, 23.134
     - 19.950, 19.954
   * - noise, model (uVrms)
     - 90.59, 91.87
     - 86.25, 142.49
     - 93.17, 93.37

With the tail sinks moved back onto each source of every unit (integ2's layout redrawn), the model
gave 137.97, 132.88 and 140.92 uVrms at tt, ss_cold and ff_hot against 138.19, 133.23 and 141.03 on
the transistors, all within the specification's 160 uVrms, so that slip is not a planted fault here.
