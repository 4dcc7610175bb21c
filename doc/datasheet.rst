D-band LO datasheet
===================

``dband_lo`` is a 140 GHz local oscillator for a D-band transceiver on IHP SG13G2. A differential
common-collector Colpitts core on npn13G2 oscillates near 70 GHz and is tuned by sg13_lv pmos
varactors. A lumped interstage match drives a common-emitter push-push doubler, whose tied
collectors deliver the second harmonic through an output match into 50 ohms. The tap capacitor is
one floating cap_cmim between the emitters, so the common mode of the pair has no loop gain and
the doubler sees only the differential mode. The tank and match inductors are lumped models with
Q = 15 and sit outside the drawn cells.

Pins
----

======  =========  ==========================================================================
pin     direction  function
======  =========  ==========================================================================
vcc     supply     1.425 to 1.575 V
vss     supply     ground
vtune   input      tuning voltage, 0 to 1.2 V; decoupled on chip by 150 fF
en      input      static CMOS enable, high (vcc) to run; low holds the core's base bias at vss
iref    input      0.5 mA reference current, sunk from vcc into the IP
rfout   output     second harmonic into a 50 ohm load, AC coupled
======  =========  ==========================================================================

Conditions
----------

Every figure below holds for these conditions unless its line says otherwise.

=============================  ==============================================================
condition                      value
=============================  ==============================================================
supply                         1.425 to 1.575 V (1.5 V typical)
temperature                    -20 to 85 C (27 C typical)
corners                        tt (1.5 V, 27 C); slow_cold (ss, HBT, MIM and rppd wcs, 1.425 V,
                               -20 C); fast_hot (ff, HBT, MIM and rppd bcs, 1.575 V, 85 C)
``vtune`` driver               100 ohm source impedance; its noise enters the phase noise
``iref``                       0.5 mA from an ideal source at vcc
load                           50 ohm at ``rfout``
``en``                         driven through 1 kohm with 20 ps edges
inductors                      ``ind_q15``: 35.5 pH tank halves, 250 pH interstage shunts, 31 pH
                               collector feed, each with Q = 15 at its block's frequency
=============================  ==============================================================

Characteristics
---------------

Each figure says where it comes from. **Extracted** is a transistor simulation with
``colpitts_core`` and ``push_push_doubler`` taken from their extracted layouts and the other
three cells from their schematics. **Schematic** is the same simulation with every cell from its
schematic. **Model** is the Python model (``dband_lo.model``) with its inputs from the ``model``
bench. The runs are:

* CI: ``.ci/run`` of commit 5f145a0 on a clean clone (``signoff run signoff/dband_lo.toml``, all
  three corners, 16 mismatch samples at tt, and the ``model`` bench at tt).
* schematic: ``signoff sim signoff/dband_lo.toml lo tune startup vce model --schematic`` of commit
  99d02e8, an earlier circuit with a 36 pH tank and a 35 pH collector feed and without the
  pull-down MPD, which is off while the LO runs.
* pushing: ``signoff sim signoff/sweeps/supply.toml lo --corner tt_low,tt_high``, which
  ``make pushing`` runs (``lo`` at tt with vcc at 1.425 and 1.575 V), on the tree of commit
  5f145a0.

Min and max are the worst over the three corners (or the 16 mismatch samples) where the line
names them, and typ is tt.

======================================  ======  ======  ======  ======  =========  =========
parameter                               min     typ     max     unit    source     run
======================================  ======  ======  ======  ======  =========  =========
band bottom, lowest fout over Vtune             128.80  133.40  GHz     extracted  CI
band top, highest fout over Vtune       147.24  151.45          GHz     extracted  CI
output frequency, Vtune = 0.6 V                 144.60          GHz     extracted  CI
output frequency, Vtune = 0.6 V                 158.48          GHz     schematic  schematic
tuning gain, average over 0 to 1.2 V            18.9            GHz/V   extracted  CI
tuning gain at 140 GHz                          33.0            GHz/V   extracted  CI
supply pushing, 1.425 to 1.575 V                -5.23           GHz/V   extracted  pushing
P2 into 50 ohm, 134 to 146 GHz          -8.48                   dBm     extracted  CI
P2 into 50 ohm, Vtune = 0.6 V           -5.15   -2.69           dBm     extracted  CI
fundamental below P2 at 140 GHz         39.25                   dB      extracted  CI
start-up to 90% from ``en``, slow_cold                  1.02    ns      extracted  CI
start-up after mode kicks                               1.07    ns      extracted  CI
peak VCE of any npn13G2, fast_hot                       1.5765  V       extracted  CI
varactor oxide, base DC plus swing                      1.476   V       extracted  CI
DC power, oscillating                           47.71           mW      schematic  schematic
DC power, oscillating                           46.95           mW      extracted  CI
phase noise, 1 MHz from 140 GHz                 -80.18          dBc/Hz  model      CI
frequency error of the model, 5 points          0.60            %       model      CI
base amplitude, Vtune = 0.6 V                   0.284           V       extracted  CI
base amplitude, Vtune = 0.6 V                   0.293           V       model      CI
amplitude error of the model, 5 points          10.0            %       model      CI
drive taken by the doubler, 140 GHz             0.20            mW      model      CI
common-mode drive for 15 dB rejection   21                      %       model      CI
pair mismatch for 15 dB rejection       43                      %       model      CI
======================================  ======  ======  ======  ======  =========  =========

Tuning and output power
-----------------------

.. image:: plots/tuning.png

.. image:: plots/power.png

The curves are the ``tune`` bench of the CI run, on the extracted cells, in seven steps of
0.2 V. At fast_hot the curve folds back above Vtune = 1.0 V (see Unmet rows). The local gain at
140 GHz is about 1.7 times the average, because the pmos varactor's C(V) is steep between 0.3
and 0.6 V and flat above 0.8 V. That gain, 33.0 GHz/V, is the ``tune`` bench's slope between its
0.2 V steps around 140 GHz; the phase noise takes the ``model`` bench's 35.6 GHz/V, from runs
0.05 V either side of its 140 GHz point, where the curve is steeper than its 0.2 V chord.

The model predicts the tuning curve from three inputs at the same corner: the small-signal base
capacitance from an AC run of the extracted LO at 70 GHz over Vtune (165.6 fF at 0 V to 116.9 fF
at 1.2 V at tt), the tank inductance and its Q, and one shift for the large-signal Cpi and
varactor charge, which the transient at 140 GHz gives (7.5 fF at tt). Against the whole LO on
the extracted cells (CI, tt):

======  =============  =================  ======
Vtune   model, GHz     extracted, GHz     error
======  =============  =================  ======
0       128.05         128.80             -0.58%
0.3     133.73         134.54             -0.60%
0.6     144.84         144.60             +0.17%
0.9     149.36         149.54             -0.12%
1.2     151.19         151.45             -0.17%
======  =============  =================  ======

The same bench predicts the swing at each base from the core's loop excess, the ratio of the
core's small-signal conductance to the loss at the base, and P2 from the swing through the
doubler and the output match (CI, tt, against the same five whole-LO runs):

======  ================  ==================  =============  ===============
Vtune   swing, model (V)  swing, extracted    P2, model      P2, extracted
======  ================  ==================  =============  ===============
0       0.322             0.350               -1.01 dBm      +0.76 dBm
0.3     0.322             0.335               -0.97 dBm      -0.09 dBm
0.6     0.293             0.284               -2.08 dBm      -2.69 dBm
0.9     0.270             0.248               -3.00 dBm      -4.59 dBm
1.2     0.256             0.233               -3.53 dBm      -5.53 dBm
======  ================  ==================  =============  ===============

The model's output power is within 2.0 dB, and reads high at the top of the band, where the
doubler's output falls faster than its class-B picture.

Output spectrum
---------------

.. image:: plots/spectrum.png

The spectrum of ``rfout`` at tt and Vtune = 0.6 V (the ``lo`` bench of the CI run, from 3 to
4 ns) shows the second harmonic at -2.7 dBm, the fourth at about -29 dBm and the fundamental
below -80 dBm. The fundamental leaks only through the asymmetry of the two halves,
so its worst case is the mismatch figure in the table. In the model, the doubler pair near
class B turns a common-mode share c of its drive and a current mismatch d between its two
transistors into a fundamental of (3 pi / 4) c + (3 pi / 8) d times the second harmonic at the
collector, and the output match passes the second harmonic 9.1 dB better than the fundamental.
So 15 dB of rejection allows 21% of common-mode drive or 43% of current mismatch, against the
0.3 to 3.6 mV of common mode at the doubler's bases (about 0.26 V of drive) in the 16
mismatch samples of the CI run. The class-B equation is optimistic for the doubler driven alone,
whose rejection read up to 6.3 dB lower in two scratch runs (design notes, Amplitude and leakage
model).

Start-up
--------

.. image:: plots/startup.png

From the ``en`` edge at slow_cold and Vtune = 0 (the ``startup`` bench), the emitter envelope
reaches 90% of its final value in about 1 ns. The bench starts the oscillation with a seeded
noise current sized from .noise.

Phase noise
-----------

Phase noise is an estimate from .noise through the Colpitts phase-noise equation, since ngspice
has no periodic noise analysis. At 1 MHz from 140 GHz at tt (CI, Vtune = 0.459 V):

======================================================  ========
term                                                    dBc/Hz
======================================================  ========
core pair, tail and losses at the emitters              -84.11
loaded tank at the bases                                -91.02
FM from ``ct`` (319 ohm of noise at 1 MHz)              -84.76
FM from the two tune feeds                              -92.82
FM from the 100 ohm ``vtune`` driver                    -89.79
total                                                   -80.18
======================================================  ========

The estimate ignores the class-C conduction window, so it reads pessimistic. A ``vtune``
driver of higher impedance adds K^2 4kTR / (2 df^2): at 35.6 GHz/V, 1 kohm alone would give
-79.8 dBc/Hz.

Layout
------

.. image:: plots/colpitts_core_layout.png

.. image:: plots/push_push_doubler_layout.png

``colpitts_core`` (15849 um^2) and ``push_push_doubler`` are drawn by Magic scripts, with the two
halves mirrored about one axis and each pair's transistors interleaved. Both pass the kit's DRC
and LVS in ``signoff run`` of their own configurations. The inductors are not drawn.

Unmet rows
----------

=====================================  ================================  ==========================
row                                    limit                             best value
=====================================  ================================  ==========================
``cv_monotonic`` (fast_hot)            C(V) monotonic over 0 to 1.2 V    folds above 1.1 V; the
                                                                         output falls from 155.16
                                                                         to 152.04 GHz between 1.0
                                                                         and 1.2 V (CI)
``phase_noise_stretch`` (stretch)      at most -86 dBc/Hz                -80.18 dBc/Hz (model, CI)
``span_low_stretch`` (stretch)         at most 128 GHz at tt             128.80 GHz (CI)
``span_high_stretch`` (stretch)        at least 152 GHz at tt            151.45 GHz (CI)
=====================================  ================================  ==========================

One crossing of the corner ranges, run outside CI (``make crossings``), also misses. At ss,
85 C and 1.425 V with slow passives, the band top reaches only 144.15 GHz and P2 falls to
-22.9 dBm there (-11.2 dBm at 134 GHz), because the core's swing at the slow HBT corner falls
with Vtune (design notes, Corner crossings).
