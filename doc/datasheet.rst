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
inductors                      ``ind_q15``: 36 pH tank halves, 250 pH interstage shunts, 35 pH
                               collector feed, each with Q = 15 at its block's frequency
=============================  ==============================================================

Characteristics
---------------

Each figure says where it comes from. **Extracted** is a transistor simulation with
``colpitts_core`` and ``push_push_doubler`` taken from their extracted layouts and the other
three cells from their schematics. **Schematic** is the same simulation with every cell from its
schematic. **Model** is the Python model (``dband_lo.model``) with its inputs from the ``model``
bench. The runs are:

* CI: ``.ci/run`` of commit ed3c6d1 on a clean clone (``signoff run signoff/dband_lo.toml``, all
  three corners, 16 mismatch samples at tt, and the ``model`` bench at tt).
* schematic: ``signoff sim signoff/dband_lo.toml lo tune startup vce model --schematic`` of commit
  99d02e8, whose circuit differs only by the pull-down MPD, which is off while the LO runs.
* model: ``signoff sim signoff/dband_lo.toml model --corner tt -j 8`` of commit e3d0591, for the
  model's amplitude and leakage, which the CI run of ed3c6d1 did not yet have. Its tuning and
  phase-noise figures equal the CI run's.
* pushing: ``signoff sim signoff/sweeps/supply.toml lo --corner tt_low,tt_high``, which
  ``make pushing`` runs (``lo`` at tt with vcc at 1.425 and 1.575 V), on the tree of commit
  d224317, whose circuits are those of ed3c6d1.

Min and max are the worst over the three corners (or the 16 mismatch samples) where the line
names them, and typ is tt.

======================================  ======  ======  ======  ======  =========  =========
parameter                               min     typ     max     unit    source     run
======================================  ======  ======  ======  ======  =========  =========
band bottom, lowest fout over Vtune             127.98  132.52  GHz     extracted  CI
band top, highest fout over Vtune       146.34  150.50          GHz     extracted  CI
output frequency, Vtune = 0.6 V                 143.66          GHz     extracted  CI
output frequency, Vtune = 0.6 V                 158.48          GHz     schematic  schematic
tuning gain, average over 0 to 1.2 V            18.8            GHz/V   extracted  CI
tuning gain at 140 GHz                          34.7            GHz/V   extracted  CI
supply pushing, 1.425 to 1.575 V                -5.25           GHz/V   extracted  pushing
P2 into 50 ohm, 134 to 146 GHz          -9.12                   dBm     extracted  CI
P2 into 50 ohm, Vtune = 0.6 V           -5.17   -2.69           dBm     extracted  CI
fundamental below P2 at 140 GHz         37.55                   dB      extracted  CI
start-up to 90% from ``en``, slow_cold                  1.02    ns      extracted  CI
start-up after mode kicks                               1.07    ns      extracted  CI
peak VCE of any npn13G2, fast_hot                       1.5765  V       extracted  CI
varactor oxide, base DC plus swing                      1.478   V       extracted  CI
DC power, oscillating                           47.71           mW      schematic  schematic
DC power, oscillating                           47.35           mW      extracted  CI
phase noise, 1 MHz from 140 GHz                 -80.20          dBc/Hz  model      CI
frequency error of the model, 5 points          0.70            %       model      CI
base amplitude, Vtune = 0.6 V                   0.288           V       extracted  CI
base amplitude, Vtune = 0.6 V                   0.295           V       model      model
amplitude error of the model, 5 points          9.6             %       model      model
drive taken by the doubler, 140 GHz             0.20            mW      model      CI
common-mode drive for 15 dB rejection   17                      %       model      model
pair mismatch for 15 dB rejection       35                      %       model      model
======================================  ======  ======  ======  ======  =========  =========

Tuning and output power
-----------------------

.. image:: plots/tuning.png

.. image:: plots/power.png

The curves are the ``tune`` bench of the CI run, on the extracted cells, in seven steps of
0.2 V. At fast_hot the curve folds back above Vtune = 1.0 V (see Unmet rows). The local gain at
140 GHz is about 1.8 times the average, because the pmos varactor's C(V) is steep between 0.3
and 0.6 V and flat above 0.8 V.

The model predicts the tuning curve from three inputs at the same corner: the small-signal base
capacitance from an AC run of the extracted LO at 70 GHz over Vtune (165.6 fF at 0 V to 116.9 fF
at 1.2 V at tt), the tank inductance and its Q, and one shift for the large-signal Cpi and
varactor charge, which the transient at 140 GHz gives (7.6 fF at tt). Against the whole LO on
the extracted cells (CI, tt):

======  =============  =================  ======
Vtune   model, GHz     extracted, GHz     error
======  =============  =================  ======
0       127.11         127.98             -0.68%
0.3     132.75         133.68             -0.70%
0.6     143.77         143.66             +0.08%
0.9     148.24         148.59             -0.24%
1.2     150.07         150.50             -0.29%
======  =============  =================  ======

The same bench predicts the swing at each base from the core's loop excess, the ratio of the
core's small-signal conductance to the loss at the base, and P2 from the swing through the
doubler and the output match (model run, tt, against the same five whole-LO runs):

======  ================  ==================  =============  ===============
Vtune   swing, model (V)  swing, extracted    P2, model      P2, extracted
======  ================  ==================  =============  ===============
0       0.324             0.353               -0.80 dBm      +0.80 dBm
0.3     0.325             0.339               -0.92 dBm      -0.05 dBm
0.6     0.295             0.288               -2.24 dBm      -2.69 dBm
0.9     0.272             0.252               -3.20 dBm      -4.60 dBm
1.2     0.259             0.236               -3.74 dBm      -5.56 dBm
======  ================  ==================  =============  ===============

The model's output power is within 1.8 dB, and reads high at the top of the band, where the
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
collector, and the output match passes the second harmonic 7.2 dB better than the fundamental.
So 15 dB of rejection allows 17% of common-mode drive or 35% of current mismatch, against the
0.3 to 3.7 mV of common mode at the doubler's bases (about 0.26 V of drive) in the 16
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
has no periodic noise analysis. At 1 MHz from 140 GHz at tt (CI, Vtune = 0.485 V):

======================================================  ========
term                                                    dBc/Hz
======================================================  ========
core pair, tail and losses at the emitters              -83.92
loaded tank at the bases                                -90.95
FM from ``ct`` (319 ohm of noise at 1 MHz)              -84.97
FM from the two tune feeds                              -93.03
FM from the 100 ohm ``vtune`` driver                    -90.00
total                                                   -80.20
======================================================  ========

The estimate ignores the class-C conduction window, so it reads pessimistic. A ``vtune``
driver of higher impedance adds K^2 4kTR / (2 df^2): at 34.7 GHz/V, 1 kohm alone would give
-80.0 dBc/Hz.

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
                                                                         output falls from 154.15
                                                                         to 151.02 GHz between 1.0
                                                                         and 1.2 V (CI)
``phase_noise_stretch`` (stretch)      at most -86 dBc/Hz                -80.20 dBc/Hz (model, CI)
``span_high_stretch`` (stretch)        at least 152 GHz at tt            150.50 GHz (CI)
=====================================  ================================  ==========================

Two crossings of the corner ranges, run outside CI (``make crossings``), also miss. At ss,
85 C and 1.425 V with slow passives, the band top reaches only 143.3 GHz and P2 falls to
-22.5 dBm there. With the slow HBT and fast passives at tt, P2 is -10.4 dBm at 146 GHz. Both
come from the core's smaller swing at the slow HBT corner (design notes, Corner crossings).
