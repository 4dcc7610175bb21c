D-band LO datasheet
===================

``dband_lo`` is a 140 GHz local oscillator for a D-band transceiver on IHP SG13G2. A differential
common-collector Colpitts core on npn13G2 oscillates near 70 GHz and is tuned by sg13_lv pmos
varactors in two sections a side, whose wells sit on resistive dividers from ``vtune``. Each
emitter reaches its tail current through a 200 pH filter. A lumped interstage match drives a
common-emitter push-push doubler, whose tied collectors deliver the second harmonic through an
output match into 50 ohms. The tap capacitor is one floating cap_cmim between the emitters, so
the common mode of the pair has no loop gain and the doubler sees only the differential mode. The
tank, tail-filter and match inductors are lumped models with Q = 15 and sit outside the drawn
cells.

Pins
----

======  =========  ==========================================================================
pin     direction  function
======  =========  ==========================================================================
vcc     supply     1.425 to 1.575 V
vss     supply     ground
vtune   input      tuning voltage, 0 to 1.2 V. The pin is a DC load of about 500 ohm to 0.3 vcc
                   (0.45 V at 1.5 V): on each side the high section's well hangs on 333 ohm
                   from ``vtune`` and 3 kohm from vcc, the low section's on 429 ohm from
                   ``vtune`` and 1 kohm to vss. Decoupled on chip by 150 fF. The band figures
                   below hold with the 100 ohm driver of the Conditions, which leaves the pin
                   at about 0.08 to 1.08 V over a 0 to 1.2 V source; a driver of higher DC
                   impedance pulls the pin further toward 0.45 V and narrows the band, and a
                   1 kohm driver misses the 134 to 146 GHz span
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
``vtune`` driver               100 ohm source impedance (see ``vtune`` under Pins); its noise
                               enters the phase noise
``iref``                       0.5 mA from an ideal source at vcc
load                           50 ohm at ``rfout``
``en``                         driven through 1 kohm with 20 ps edges
inductors                      ``ind_q15``: 25.65 pH tank halves, 200 pH tail-filter inductors
                               (one from each emitter to its tail), 250 pH interstage shunts,
                               31 pH collector feed, each with Q = 15 at its block's frequency
=============================  ==============================================================

Characteristics
---------------

Each figure says where it comes from. **Extracted** is a transistor simulation with
``colpitts_core`` and ``push_push_doubler`` taken from their extracted layouts and the other
three cells from their schematics. **Model** is the Python model (``dband_lo.model``) with its
inputs from the ``model`` bench. The runs are:

* CI: ``.ci/run`` of commit 0a5e0a6 on a clean clone (``signoff run signoff/dband_lo.toml``, all
  three corners, 16 mismatch samples at tt, and the ``model`` bench at tt).
* pushing: ``make pushing`` (``signoff sim signoff/sweeps/supply.toml lo --corner
  tt_low,tt_high``, ``lo`` at tt with vcc at 1.425 and 1.575 V) on the tree of commit 9a4607d,
  whose circuit and benches are those of the CI run.

Min and max are the worst over the three corners (or the 16 mismatch samples) where the line
names them, and typ is tt.

==========================================  ======  ======  ======  ======  =========  ========
parameter                                   min     typ     max     unit    source     run
==========================================  ======  ======  ======  ======  =========  ========
band bottom, lowest fout over Vtune                 126.96  133.05  GHz     extracted  CI
band top, highest fout over Vtune           146.88  151.29          GHz     extracted  CI
output frequency, Vtune = 0.6 V             134.46  140.25  147.18  GHz     extracted  CI
tuning gain, average over 0 to 1.2 V                20.27           GHz/V   extracted  CI
tuning gain at 140 GHz, 0.2 V steps                 24.75           GHz/V   extracted  CI
tuning gain at 140 GHz, 0.05 V either side          25.2            GHz/V   extracted  CI
local gain at 140 GHz over the average              1.22    1.28            extracted  CI
supply pushing, 1.425 to 1.575 V                    -6.33           GHz/V   extracted  pushing
P2 into 50 ohm, 134 to 146 GHz              -6.47                   dBm     extracted  CI
P2 into 50 ohm, Vtune = 0.6 V               -2.54   +0.02   +1.72   dBm     extracted  CI
fundamental below P2 at 140 GHz             27.71                   dB      extracted  CI
start-up to 90% from ``en``, slow_cold                      1.10    ns      extracted  CI
start-up after mode kicks                                   1.12    ns      extracted  CI
peak VCE of any npn13G2, fast_hot                           1.5765  V       extracted  CI
varactor gate oxide, peak                                   1.405   V       extracted  CI
gate oxide of any MOS device                                1.613   V       extracted  CI
tail's lowest VCE over a cycle              0.265                   V       extracted  CI
DC power, oscillating, Vtune = 0.6 V        41.58   50.34   60.53   mW      extracted  CI
DC power, tt, vcc 1.425 to 1.575 V          46.30           54.50   mW      extracted  pushing
phase noise, 1 MHz from 140 GHz                     -83.87          dBc/Hz  model      CI
noise at ``ct``, 1 MHz                              117.6           ohm     model      CI
frequency error of the model, 5 points              0.98            %       model      CI
base amplitude, Vtune = 0.6 V                       0.313           V       extracted  CI
base amplitude, Vtune = 0.6 V                       0.315           V       model      CI
amplitude error of the model, 5 points              10.8            %       model      CI
drive taken by the doubler, 140 GHz                 0.21            mW      model      CI
common-mode drive for 15 dB rejection       21                      %       model      CI
pair mismatch for 15 dB rejection           42                      %       model      CI
==========================================  ======  ======  ======  ======  =========  ========

The start-up time is the worse of the two tuning ends (Vtune = 1.2 V at slow_cold), and the
mode kicks are common-mode and differential kicks at both tuning ends at the three corners. The
DC power is read at Vtune = 0.6 V only. The specification's ``dc_power`` row holds it at tt, and
at fast_hot the LO draws 60.53 mW, 0.53 mW above the 60 mW that the row sets at tt.

Tuning and output power
-----------------------

.. image:: plots/tuning.png

.. image:: plots/power.png

The curves are the ``tune`` bench of the CI run, on the extracted cells, in seven steps of
0.2 V. They rise over the whole range at every corner, and the varactor's C(V) is monotonic at
the three corners and at the four crossings that ``make crossings`` runs. The two varactor
sections put their C(V) edges at different Vtune, so the local gain where the curve passes
140 GHz is 1.22 times the average at tt (1.16 at slow_cold, 1.28 at fast_hot), against the
1.1 of our own row ``k_flatness`` (see Unmet rows). The gain at 140 GHz is given two ways: the
``tune`` bench's slope between its 0.2 V steps, and the ``model`` bench's, from runs 0.05 V
either side of its 140 GHz point at Vtune = 0.58 V, which the phase noise takes.

The model predicts the tuning curve from three inputs at the same corner: the small-signal base
capacitance from an AC run of the extracted LO at 70 GHz over Vtune (246.5 fF at 0 V to
167.8 fF at 1.2 V at tt), the tank inductance and its Q, and one shift for the large-signal
Cpi and varactor charge, which a run of the core bench's circuit at Vtune = 0.6 V gives (2.08 fF
at tt). Against the whole LO on the extracted cells (CI, tt):

======  =============  =================  ======
Vtune   model, GHz     extracted, GHz     error
======  =============  =================  ======
0       125.72         126.96             -0.98%
0.3     131.77         132.66             -0.67%
0.6     140.25         140.25             0 (the shift is set here)
0.9     147.92         147.02             +0.61%
1.2     152.20         151.29             +0.60%
======  =============  =================  ======

Since the shift comes from a circuit at the 0.6 V point, the bench also prints the error with no
shift, 1.23%, and with each point's shift taken from the other four whole-LO runs, 1.04%.

The same bench predicts the swing at each base from the core's loop excess, the ratio of the
core's small-signal conductance to the loss at the base, and P2 from the swing through the
doubler and the output match (CI, tt, against the same five whole-LO runs):

======  ================  ==================  =============  ===============
Vtune   swing, model (V)  swing, extracted    P2, model      P2, extracted
======  ================  ==================  =============  ===============
0       0.318             0.352               +0.35 dBm      +1.00 dBm
0.3     0.323             0.340               +0.51 dBm      +0.86 dBm
0.6     0.315             0.313               +0.05 dBm      +0.02 dBm
0.9     0.294             0.278               -0.91 dBm      -1.47 dBm
1.2     0.278             0.251               -1.66 dBm      -2.74 dBm
======  ================  ==================  =============  ===============

The model's output power is within 1.1 dB, and reads high at the top of the band, where the
swing and the doubler's output fall faster than its class-B picture.

Output spectrum
---------------

.. image:: plots/spectrum.png

The spectrum of ``rfout`` at tt and Vtune = 0.6 V (the ``lo`` bench of the CI run, from 3 to
4 ns) shows the second harmonic at 0.0 dBm, the fourth at -26.9 dBm and the fundamental at
-61.1 dBm. The fundamental leaks only through the asymmetry of the two halves, so its worst case
is the mismatch figure in the table. In the model, the doubler pair near class B turns a
common-mode share c of its drive and a current mismatch d between its two transistors into a
fundamental of (3 pi / 4) c + (3 pi / 8) d times the second harmonic at the collector, and the
output match passes the second harmonic 9.0 dB better than the fundamental. So 15 dB of
rejection allows 21% of common-mode drive or 42% of current mismatch. The class-B equation is
optimistic for the doubler driven alone, whose rejection read up to 6.3 dB lower in two scratch
runs (design notes, Amplitude and leakage model).

Start-up
--------

.. image:: plots/startup.png

From the ``en`` edge at slow_cold and Vtune = 0 (the ``startup`` bench), the emitter envelope
reaches 90% of its final value in 1.01 ns, and in 1.10 ns at Vtune = 1.2 V. The bench starts the
oscillation with a seeded noise current sized from .noise.

Phase noise
-----------

Phase noise is an estimate from .noise through the Colpitts phase-noise equation, since ngspice
has no periodic noise analysis. At 1 MHz from 140 GHz at tt (CI, Vtune = 0.58 V, local gain
25.2 GHz/V):

======================================================  ========
term                                                    dBc/Hz
======================================================  ========
core pair, tail and losses at the emitters              -89.71
loaded tank at the bases                                -93.21
FM from ``ct`` (117.6 ohm of noise at 1 MHz)            -89.40
FM from the four tuning-well feeds                      -90.18
FM from the 100 ohm ``vtune`` driver                    -93.51
total                                                   -83.87
======================================================  ========

Each FM term takes its node at the gain that the ``model`` bench measures for it: -34.3 GHz/V
at ``ct``, about 4.1 GHz/V at each high-section well and 12.8 GHz/V at each low-section well.
The estimate ignores the class-C conduction window, so it reads pessimistic. A ``vtune`` driver
of higher impedance adds its own thermal noise at the local gain, and it also narrows the band,
because the pin's DC load then pulls it toward 0.45 V (see ``vtune`` under Pins).

Layout
------

.. image:: plots/colpitts_core_layout.png

.. image:: plots/push_push_doubler_layout.png

``colpitts_core`` (16953 um^2) and ``push_push_doubler`` (1466 um^2) are drawn by Magic scripts,
with the two halves mirrored about one axis and each pair's transistors interleaved. Both pass
the kit's DRC and LVS in ``signoff run`` of their own configurations (CI). The inductors are not
drawn.

Unmet rows
----------

These are the rows that ``signoff/pending`` lists, with their figures in the CI run.

=====================================  ================================  ==========================
row                                    limit                             best value
=====================================  ================================  ==========================
``k_flatness`` (our own row)           local gain at 140 GHz at most     1.22 at tt, 1.16 at
                                       1.1 times the average, at every   slow_cold, 1.28 at
                                       corner                            fast_hot
``ct_quiet`` (our own row)             at most 90 ohm of noise at        117.6 ohm (model)
                                       ``ct`` at 1 MHz
``phase_noise_stretch`` (stretch)      at most -86 dBc/Hz                -83.87 dBc/Hz (model)
``span_high_stretch`` (stretch)        at least 152 GHz at tt            151.29 GHz
=====================================  ================================  ==========================

The slow, hot crossing of the corner ranges (ss MOS; HBT, MIM and rppd wcs; 85 C) misses at both
supply ends. At 1.425 V, which ``make crossings`` runs, the band top reaches only 145.22 GHz
against 146 GHz, P2 falls to -18.9 dBm there (-9.3 dBm at 134 GHz), and P2 at Vtune = 0.6 V is
-10.10 dBm against -10 dBm. At 1.575 V, which ``make crossings`` does not run, the band top also
falls short of 146 GHz and P2 falls below -10 dBm across the top of the span. The cause is the
same at both ends: at the slow HBT corner and 85 C the core's swing falls as Vtune rises (design
notes, Corner crossings). At the other three crossings that ``make crossings`` runs, the rows
that its ``lo``, ``tune`` and ``cv`` benches judge are met, except ``k_flatness``, which misses
there as it does at the corners.
