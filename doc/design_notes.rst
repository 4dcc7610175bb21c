Design notes
============

These notes keep each failure we met, with its cause and the fix, and the attempts behind every
row that is still open. Figures come from ngspice. Each names its run: ``signoff run`` and
``signoff sim`` runs of the committed configurations can be repeated from the repository, while
a scratch run (a variant that was not kept, or a block on its own) cannot, and says so.

Varactor choice
---------------

C1 is now an ``sg13_lv_pmos`` accumulation varactor (W = 16 um, L = 1 um, 16 fingers per side)
with its gate on the base and its source, drain and n-well all on the tune node, in series with a
20 um square cap_cmim DC block of about 600 fF. The first cut used an ``sg13_lv_nmos`` inversion
varactor (20 um / 0.3 um) with its bulk on the substrate. We changed it for three reasons, all
from scratch AC runs of one device at 70 GHz with its gate at the base level:

* The nmos varactor's Q is about 14 where its capacitance is high and 47 where it is low, at any
  finger count and at L = 0.13 um too. The pmos varactor's Q is 217 to 860. The model bench of the
  first cut put the varactor's loss at 132 ohm in parallel with the base, the largest loss of the
  loaded tank.
* The nmos edge is steep (63 to 27 fF between Vtune = 0.6 and 0.8 V), which put 140 GHz on a local
  K of 43 GHz/V. The pmos curve falls gradually from 0 to about 0.7 V.
* The nmos bulk is the substrate, so its gate oxide sees the whole base voltage at any Vtune. The
  pmos n-well is the tune node, so the oxide sees the base minus the tune node, as does the ``vce``
  bench since this change.

The pmos varactor's C(V) midpoint at typical sits near the bottom of the 0.4 to 0.8 V window
(row ``cv_midpoint``), and the curve is flat above about 0.8 V. At fast_hot the base sits lower
(about 1.09 V) and the swing is largest, so above Vtune = 1.0 V the gate swings far enough below the
tune node to start inverting the channel, and the tuning curve folds back from 154.15 to
151.02 GHz between 1.0 and 1.2 V (``tune`` at fast_hot in the CI run of commit 36554e0). The span rows are not affected, since 134 to 146 GHz lies
well below the fold at that corner, but a PLL using the top 0.2 V at fast_hot would see the slope
change sign. The datasheet must state it.

Base bias and start-up
----------------------

The base is held by a pmos diode (MB) over sixteen diode-connected npn13G2 (QB), fed from vcc
through a 5.5 um wide rppd (RF) and a pmos switch (MS) on ``en``; with ``en`` low an nmos
(MPD, 1 / 0.13 um) holds the feed, and through RF and the tank ``ct`` and the bases, at vss. The centre tap ``ct`` is the top
of that stack itself, with a small series RC (RC, CM) for the common mode, so the base sees the
stack's low impedance instead of the first cut's 300 ohm feed. Four things set this bias, and they
pull against each other:

* Noise. At 1 MHz the stack's noise is mostly MB's 1/f noise, which falls with its gate area.
  In scratch ``.noise`` runs of the stack alone at tt, MB at 1920 / 0.13 um gave 200 to 300 ohm
  of noise, 1920 / 0.3 um about 90 ohm and 3840 / 0.3 um about 70 ohm. The npn diodes alone give
  about 35 ohm. No stack of npn diodes reaches the base level without a MOS or a resistor, and an
  RC filter at 1 MHz needs nanofarads, so we found no way to the plan's 50 ohm at ``ct``.
* Start-up. MB's gate capacitance must be charged from the feed after ``en``. With MB at
  1920 / 0.3 um the slow_cold start-up took 2.2 to 2.5 ns in scratch ``startup`` runs; with
  2880 / 0.13 um and a 4.5 um feed it took 1.8 to 2.0 ns on the schematic, and with the drawn
  core and a 5.5 um feed 1.02 ns (``signoff sim signoff/dband_lo.toml startup --corner
  slow_cold``, extracted). At Vtune = 1.2 V the oscillation only
  grows once the base is high enough for the tail to leave saturation.
* Gating. With the stack always on (as in the first cut), start-up took 1.0 ns at slow_cold, but
  the ``en`` edge stepped the emitters from about 0.85 to 0.35 V. That step reached the tune nodes
  through the DC blocks and pulled them to -0.27 V just as the amplitude overshot, and the varactor
  oxide read 1.57 to 1.59 V at slow_cold (scratch ``vce``). Gating the stack with ``en`` makes the
  base and the emitters rise together, the tune node is pushed up instead of down, and the oxide
  reads 1.47 V. It also makes ``en`` gate every bias current, which the first cut's stack did not.
  A soft start of the tail (a 0.2 to 0.6 pF cap on its base line) did not cure the kick (1.53 to
  1.56 V) and slowed start-up, so it was not kept.
* Temperature and corners. The stack's voltage falls with temperature like a Vbe and a Vgs, so the
  base sits at about 1.32 V at slow_cold, 1.22 V at tt and 1.09 V at fast_hot. The plan asked for
  a flat base. We measured the budget both ways: a flat base at 1.17 V leaves the tail about 0.16 V
  at the slow_cold trough, while the tracking base leaves it 0.34 V, and the varactor oxide still
  stays under 1.5 V, because the slow_cold swing is the smallest. The price is a corner spread of
  the tuning curve, since the varactor sees the base level (the curve moves by about K times
  0.1 V between corners).
  The plan's budget of base DC plus swing at most 1.45 V is not kept either: ``lo`` at Vtune =
  0.6 V reads a base peak of 1.569 V at slow_cold, 1.509 V at tt and 1.417 V at fast_hot (CI run
  of commit 36554e0). That budget was set for an oxide that sees the whole base voltage; the pmos
  varactor's oxide sees the base minus the tune node, and ``varactor_oxide`` reads 1.478 V at
  worst, so the row it served is met.

Tail mirror
-----------

The plan (review case T4) blamed the tail for the 17% drop in DC power at the HBT corner. A
scratch operating-point run of the first cut's tail alone says otherwise: 8.04 mA at tt, 7.75 mA
at HBT wcs (-3.6%) and 8.04 mA at slow_cold. The DC power falls because the doubler's average
current follows its drive, and the drive falls with the core's amplitude at that corner. The
tail is now a reference at the output units' current density (Nx = 2 at 0.5 mA, 0.25 mA per Nx)
with eight Nx = 4 units per side (7.8 mA per side) and about 38 mV across every degeneration
resistor. The HBT corner still takes 3.7% of its current, which is the units' base current.

The plan also asked for a beta helper. An npn follower needs the reference node at two Vbe plus
the degeneration, about 1.9 V at slow_cold. An nmos follower (scratch run, W = 20 um) put the
reference node at 1.51 V at tt and 1.65 V at slow_cold, above the 1.425 V supply, because its
source sits 0.9 V above the substrate. An inverting helper would be a second feedback loop to
stabilise for a 3.7% error, so the tail has none. The tail's lowest collector-emitter voltage
over a cycle (``lo`` prints ``tail_vce_min_v``) is about 0.34 V at slow_cold.

Phase noise
-----------

The model bench (``python -m dband_lo.model_bench``) read the first cut at -73.34 dBc/Hz at tt:
devices and tail -78.59, tank -84.17, FM from ``ct`` -75.99 (1598 ohm of noise at 1 MHz), feeds
-87.06 and driver -88.02 at a local K of 43.6 GHz/V (``signoff sim signoff/dband_lo.toml model
--corner tt`` on the first cut). Against the review's -74 dBc/Hz, the devices term is 2.5 dB
worse (the tail, n = 0.36 from the swings) and the tank 4.5 dB worse, because the nmos varactor's
loss was left out of the review's loaded Rp (76 ohm, not about 170).

The resize went through these variants, each a scratch ``model`` run at tt on the schematic:

==========================================================  ======  =======  =====  ======  =========
variant                                                     total   devices  ct     K       ct noise
==========================================================  ======  =======  =====  ======  =========
first cut                                                   -73.3   -78.6    -76.0  43.6    1598 ohm
C2 200 fF, pmos and nmos varactor, stack always on, MB
3840 / 0.3 um                                               -81.4   -84.4    -90.3  34.9    93 ohm
pmos varactor only, stack gated, MB 1920 / 0.13 um          -79.5   -84.3    -84.1  42.9    255 ohm
the same with 100 ohm tune feeds and a smaller varactor     -79.7   -83.5    -84.7  38.6    274 ohm
twelve core devices a side instead of eight                 -79.3   -81.4    -86.3  32.1    272 ohm
==========================================================  ======  =======  =====  ======  =========

The second variant met the row but failed three others: its nmos gate oxide saw 1.6 V, the
doubler collector reached 1.63 V at fast_hot and its ungated stack gave the ``en`` kick above.
The trade that remains is the one in the base-bias section: a bias with ``ct`` near 90 ohm starts
too slowly at slow_cold, and the faster one puts 200 to 300 ohm on ``ct``. The committed design
(MB 2880 / 0.13 um, 100 ohm feeds, C2 200 fF per emitter) meets the row with a small margin:
the ``model`` bench in the CI run of commit 5f145a0, on the drawn and extracted core and
doubler, reads -80.18 dBc/Hz at 1 MHz from 140 GHz (Vtune = 0.459 V): devices -84.11, tank
-91.02, FM from ``ct`` -84.76 (319 ohm of noise at 1 MHz), FM from the tune feeds -92.82 (200 ohm
at each tune node) and from the 100 ohm driver -89.79, at a local K of 35.6 GHz/V. Before the
crossing fix (36 pH tank, Vtune = 0.485 V) it read -80.20, with devices -83.92 (of the noise
current at each emitter, 45% from the core pair, 24% from the tail, 13% from the tank). The
schematic run (``signoff sim --schematic`` of commit 99d02e8) read -81.95: there 140 GHz falls at
Vtune = 0.13 V, where K is 20.8 GHz/V, because the tank is centred for the extracted cells. The
row is met by 0.18 dB; the plan's aim of -82 is not reached. The two largest terms are the
devices and the FM from ``ct``; a quieter ``ct`` needs a longer MB, which raises the base level and the varactor oxide (base-bias
section), so no further attempt was made in this cut.

The stretch row (-86 dBc/Hz) is 5.8 dB away. The variants in the table above are its attempts:
the best, -81.4 dBc/Hz, failed three binding rows, and twelve core devices a side made the
devices term worse, not better (-81.4 against -83.5, more Cpi for the same current). The devices
and the FM from ``ct`` dominate within 1 dB of each other, so both would have to fall by about
6 dB together: four times the core current, or the same current at a loaded Q twice as high,
and ``ct`` under 80 ohm. The first breaks the 60 mW row and the second needs a tank better than
the Q = 15 that the specification fixes, so the stretch row is out of reach in this
architecture.

Frequency model
---------------

The model's tuning curve is the tank's resonance with the base capacitance, Cb(V) =
Cb,ss(V) + dC. Cb,ss is the small-signal base capacitance of the extracted LO at its DC
operating point, read from an AC run at 70 GHz over Vtune in 0.05 V steps, with the two tank
halves taken out of the impedance across the bases. dC is the charge that the oscillation adds
(large-signal Cpi and varactor), read once from the transient at 140 GHz as the capacitance that
resonates the tank there minus Cb,ss at that Vtune, and held across the band. The tank's own
resistance (Q = 15 at 70 GHz) is kept in the resonance.

The ``model`` bench in the CI run of commit 5f145a0 (whole LO at Vtune 0, 0.3, 0.6, 0.9 and
1.2 V, extracted cells, 35.5 pH tank) reads a worst error of 0.60% at Vtune = 0.3 V, within the
specification's 2% and the plan's 1% aim; ``signoff sim signoff/dband_lo.toml model --corner tt``
of the commit that added the model (36 pH tank) read 0.70%. The small-signal capacitance runs
from 165.6 fF at 0 V to 116.9 fF at 1.2 V, and dC is 7.5 fF (5.2% of the 145.6 fF of Cb at
140 GHz). The model reads low by 0.6% at the bottom of the band and by 0.2% at the top, where the
swing is 0.35 and 0.23 V against 0.31 V at 140 GHz: a larger swing holds more large-signal
charge, which a single dC does not follow.

The one attempt before the model that landed was small-signal Cb alone (dC = 0), which put
140 GHz about 3% high (148 GHz at Vtune = 0.6 V against 143.66 GHz), so R7 holds: the
large-signal charge must be in the model.

The doubler's drive (S3) is the power that its load at each base takes from the swing. Its load
is the doubler group's share of the base noise read as a resistance, 480 ohm at each base at tt,
so at 0.31 V it takes 0.20 mW from the core. That is small against the tank's own loss (238 ohm
at each base), so the doubler costs the core little of its Q.

Amplitude and leakage model
---------------------------

The model's amplitude is a describing function of the core. The AC run that gives Cb,ss also
gives the net small-signal conductance at each base, G, with the tank in place (-13.9 mS at
Vtune = 0, -6.9 mS at 1.2 V at tt). The loss at each base, Gl, is the noise across the bases of
everything but the core and its tail, read as a conductance, from a .noise run at each point's
model frequency. The core alone then gives r = 1 - G/Gl times the loss, and its fundamental
conductance falls as an exponential junction's, by 2 I1(x) / (x I0(x)) at a drive of x scale
voltages. The swing settles where that factor is 1/r. The scale voltage at the base is read once
from the 140 GHz transient and held across the band, as dC is. At tt it is 75.5 mV, about three
times kT/q, because the junction sees only part of the base swing and the series resistances
soften it at 70 GHz.

The doubler part takes a push-push pair near class B, whose collector current is a full-wave
rectified sine. Its second harmonic, 4 g Vd / (3 pi), grows as the drive at each base, and the
output match turns it into power through its transimpedance Z21 at 2 f0, read from an AC run with
a unit current into the collector. P2 at each point is the 140 GHz run's P2 scaled by the drive
and by Z21. The fundamentals cancel at the collector except for two imbalances: a common-mode
share c = Vc/Vd of the drive adds g Vc, and a current mismatch d between the pair adds g d Vd / 2.
Against the second harmonic that is (3 pi / 4) c + (3 pi / 8) d, weighed by Z21 at f0 and 2 f0
(11.6 and 33.1 ohm at tt). With these numbers the fund_rejection limit of 15 dB is reached at a
common-mode share of 21% of the drive, or at a 43% current mismatch between the pair.

The ``model`` bench in the CI run of commit 5f145a0 (tt, extracted core and doubler) reads:

======  ==============  =================  ================  ==================
Vtune   r (excess)      base swing, model  P2, model         rejection, model
        at the point    and extracted      and extracted     and extracted
======  ==============  =================  ================  ==================
0       2.44            0.322 / 0.350 V    -1.01 / +0.76     94.0 / 97.5 dB
0.3     2.44            0.322 / 0.335 V    -0.97 / -0.09     90.5 / 91.9 dB
0.6     2.26            0.293 / 0.284 V    -2.08 / -2.69     85.2 / 83.7 dB
0.9     2.11            0.270 / 0.248 V    -3.00 / -4.59     83.0 / 80.5 dB
1.2     2.03            0.256 / 0.233 V    -3.53 / -5.53     82.1 / 80.3 dB
======  ==============  =================  ================  ==================

The worst errors are 10.0% in swing, 2.0 dB in P2 and 3.5 dB in rejection. The swing falls across
the band faster than the model's (0.67 times from bottom to top against 0.80). P2 adds to that
error, because the doubler's output falls faster than the square of its drive (about as its
3.5th power over the five points), which the class-B picture does not give. The rejection at
nominal comes from the extracted layouts' own imbalance, a common-mode share of -82 to -91 dB,
and the class-B equation follows it within 3.5 dB. A scratch run of commit e3d0591 (36 pH tank,
35 pH collector feed) read 9.6% in swing, 1.8 dB in P2 and 9.4 dB in rejection, the last at
Vtune = 0, where the doubler's own asymmetry, which the model does not take, cancelled part of
the imbalance.

Attempts on the amplitude, each a run of the same bench or a scratch calculation on its figures:

1. The plan's equation, Vb = n I1 Rp, with one I1 for the band. Rp from the base noise of each
   point (scratch runs of the model bench's base deck, tt) rises from 105 ohm at Vtune = 0 to
   151 ohm at 1.2 V, and n from the swings falls from 0.40 to 0.35, so I1 = Vb / (n Rp) falls
   from 8.4 to 4.5 mA across the band. The fundamental current is set by the drive that the core
   itself sees, which the equation leaves open.
2. I1 at the class-C limit of twice the tail current (8 mA a side) gives 0.71 V at 140 GHz against
   the 0.31 V of the run, 2.3 times too much: at 70 GHz the core is far from a switching current
   source.
3. The describing function with the junction's own kT/q as the scale voltage gives a base-emitter
   swing 1.75 to 1.94 times too small over the five points. Reading G at each point's own
   frequency instead of at 70 GHz (a scratch AC sweep from 60 to 80 GHz) spread the error of the
   calibrated model to 20%, against 10% at 70 GHz, so the bench keeps the AC run at 70 GHz.

On the leakage, two scratch runs of the doubler alone on the extracted cell at tt (the
``doubler`` bench's circuit with a 10% common-mode share added to its source, once in phase and
once in quadrature with the drive) read 6.3 and 3.3 dB less rejection than the class-B equation
gives for the common-mode share measured at their bases. An exponential pair instead of class B,
with its scale voltage set from the in-phase run, predicts the quadrature run at 22.5 dB against
16.6 dB, so it is no better. In the 16 mismatch samples of the CI run of commit ed3c6d1, the four
samples whose rejection follows the drive's common-mode share (12, 5, 8 and 2) sit within 1 dB of
the class-B equation, and the others scatter by up to 12 dB either way, because the doubler pair's
own mismatch adds with a random phase. The model therefore takes the class-B equation and the
bench prints the limits that it gives, and a doubler-only rejection figure is not a row.

Tuning range and the corners
----------------------------

The span is won by the pmos varactor's share of the tank, the 200 fF per emitter of C2 (one
floating 100 fF cap_cmim) and a 36 pH tank, re-centred after extraction (35.5 pH since the
crossing fix, Corner crossings). Drawing the core and the
doubler added about 10% of fixed capacitance at the base: the LO fell from 151.7 to 141.6 GHz at
tt when the core's layout key was added (40 pH tank), and the extracted tuning range shrank from
26 to 22 GHz. Between slow_cold and fast_hot the curve moves by about 6.5%, of which about half is
the base level moving the varactor. With a 22 GHz range that leaves about 1 GHz at each end of the
span rows. The local K at 140 GHz is about 29 GHz/V against an average of 18 GHz/V over the whole
range (ratio 1.56, the plan asked for 1.1), because the pmos curve is flat above 0.8 V. The
CI run of commit 36554e0 reads 33.3 against 18.8 GHz/V at tt, a ratio of 1.77.

Spread by cause
---------------

Each corner variable alone at Vtune = 0.6 V, ``lo`` on the schematic (scratch configuration with
one corner per cause, not committed). The first cut is commit 5d365fe. The figures after the
resize are in the table below the first.

First cut:

==================  =========  ========  ==========
corner              fout, GHz  P2, dBm   DC power, mW
==================  =========  ========  ==========
tt                  136.59     -1.53     47.35
HBT wcs             132.12     -6.82     39.34
HBT bcs             140.50     +1.48     58.00
MIM wcs             134.89     -1.95     46.30
MIM bcs             138.43     -1.15     48.51
MOS ss              137.05     -1.52     47.03
MOS ff              135.96     -1.64     47.20
rppd wcs            136.80     -1.56     46.76
rppd bcs            136.37     -1.51     48.04
-20 C, 1.425 V      136.25     +0.37     49.80
85 C, 1.575 V       137.14     -5.75     42.85
slow_cold           131.28     -4.03     39.85
fast_hot            143.23     +0.11     55.39
==================  =========  ========  ==========

After the resize (the design of commit 99d02e8 on its schematic, 36 pH tank, which is centred for the
extracted cells and so reads about 10% higher on the schematic):

==================  =========  ========  ==========
corner              fout, GHz  P2, dBm   DC power, mW
==================  =========  ========  ==========
tt                  158.48     -2.75     47.72
HBT wcs             153.82     -8.71     39.49
HBT bcs             162.27     -0.07     58.42
MIM wcs             156.81     -3.05     46.93
MIM bcs             160.33     -2.51     48.40
MOS ss              156.62     -2.13     48.23
MOS ff              159.81     -3.28     47.34
rppd wcs            158.60     -2.70     47.00
rppd bcs            158.35     -2.82     48.39
-20 C, 1.425 V      159.09     -1.11     48.46
85 C, 1.575 V       158.02     -6.00     45.75
slow_cold           151.85     -5.33     39.01
fast_hot            166.09     -0.77     58.76
==================  =========  ========  ==========

The HBT corner still moves the output most: -2.9% in frequency (-3.3% before), 6.0 dB of output
(5.3 dB before) and 17% of the DC power, as before. The tail is not the cause (see the tail
section): at HBT wcs the base swing falls from 0.28 to 0.20 V, and the doubler's current and
output fall with its drive. The MOS corners now move the output in the opposite sense to before
(-1.2% at ss, +0.8% at ff) and by more, because the base level, set by the pmos diode, moves the
pmos varactor's curve. The output at 85 C and 1.575 V is still 3.3 dB below typical, from the
smaller swing when hot. The spread still leaves both span rows with about 1 GHz at the extreme
corners on the extracted cells.

Drawn cells
-----------

Both drawn cells pass DRC and LVS in their own configurations. Notes from drawing them:

* The doubler's first bench measured before its bias had settled. The replica's bias recovers
  from the drive through R1 (3.4 kohm) in about 1.8 ns at slow_cold, so the bench now runs 2.7 ns
  and measures over 2.1 to 2.7 ns.
* Rails 0.3 um apart put 13.4 fF between the doubler's bases and pulled the LO from 136.7 to
  125.5 GHz. The rails now keep 2 um apart and join across the axis at the middle of the pair
  (1.7 fF).
* Metal2 over the doubler's base bar ran 0.235 um from the emitter plate (M2.e), and the collector
  metal beside the emitter plate put 14.3 fF on ``col``. Vias now sit at the bars' ends (8.6 fF).
* The first core drawing lowered the LO by 9% through its wiring (base to emitter 7.5 fF, emitter
  to emitter 7.2 fF). Each pair cell now sends its base and emitter outwards or inwards so that no
  bus passes over a cell of the other half: 2.3 fF and 3.7 fF.
* Magic's rules count the pmos varactor's gate over its n-well again as poly-to-well capacitance,
  about 5 fF from base to tune node per side, which no wiring change removes.
* rppd cannot be drawn shorter than 0.5 um (Rppd.e). The tune feeds are 2 um wide and 0.5 um long
  (about 100 ohm).
* Magic drops a port label lying on no paint of the top cell, npn13G2 cells on a 7.0 um pitch break
  pSD.b, and a TopMetal1 strip off a MIM top plate must align with the plate or overhang it by
  1.64 um (TM1.a).

Corner crossings
----------------

``make crossings`` runs ``lo`` and ``tune`` on the extracted cells at four crossings that the
specification's ranges allow. The first two lines below are a rerun of the two that missed, on
the design of commit b6da61b (``signoff sim signoff/sweeps/crossings.toml lo tune --corner
slow_hot_low,hbt_slow_passives_fast``, 11 minutes on four cores). The other two are the run of
commit 99d02e8's design, before the pull-down MPD was added, which is off while the LO runs.

========================================  ======================  ====================  ==================
crossing                                  span over Vtune (GHz)   lowest P2 in band     lo at 0.6 V
========================================  ======================  ====================  ==================
ss, 85 C, 1.425 V, passives wcs           124.2 to 143.3          -22.5 dBm at the top  -14.5 dBm, 31.9 mW
                                                                  (143.3 GHz), -11.7
                                                                  at 134 GHz
HBT wcs, MIM and rppd bcs, tt, 1.5 V      127.3 to 147.7          -10.4 dBm at 146 GHz  -7.9 dBm, 40.9 mW
ff, -20 C, 1.425 V, passives bcs          130.5 to 156.2          -1.2 dBm              -0.6 dBm, 56.9 mW
HBT bcs, MIM and rppd wcs, tt, 1.5 V      127.7 to 153.3          +0.2 dBm              +0.2 dBm, 55.5 mW
========================================  ======================  ====================  ==================

On the design of commit b6da61b two crossings missed. Slow and hot at low supply is the
worst case the three corners do not show. The core's swing falls from 0.24 V at Vtune = 0 to
0.10 V at 1.2 V, the band top reaches only 143.3 GHz, and the output falls to -22.5 dBm at the
top of the tuning. The first run, before MPD, also stopped at Vtune = 1.2 V with "Transient op
failed, timestep too small" on a core npn13G2; the rerun completes. The slow HBT with fast
passives misses ``p2_span`` by 0.4 dB at 146 GHz. Both come from the core's amplitude at the slow
HBT corner, the largest cause in the spread tables above: its swing at Vtune = 0.6 V is 0.22 V
against 0.29 V at tt, and the doubler's output follows the square of its drive.

The first attempt on slow and hot at low supply was a scratch run with ten tail units a side
instead of eight (25% more core current, the generated ``tail_mirror`` netlist edited for the
run and then restored; ``signoff sim signoff/sweeps/crossings.toml lo`` at slow_hot_low and tt,
and ``tune`` at slow_hot_low). It does not help: P2 at Vtune = 0.6 V moves from -14.5 to
-14.1 dBm, the top of the tuning from -22.5 to -22.7 dBm, and the band top falls from 143.3 to
142.3 GHz (more Cpi). At tt it costs 3.3 mW (50.6 mW) for 0.4 dB of P2. So the swing at that
crossing is not set by the tail current; it falls with Vtune as the varactor's share of C1
shrinks, which points at the loop gain of the slow, hot HBT at 70 GHz with a small C1.

Three more attempts followed, each a scratch copy of the design of commit 47f5d65 (36 pH tank,
35 pH collector feed) with one change and ``signoff
sim signoff/sweeps/crossings.toml tune`` at the corners named (extracted core and doubler, four
cores):

==========================================  ========================  =======================  =====================
change                                      slow_hot_low              hbt_slow_passives_fast   cost elsewhere
==========================================  ========================  =======================  =====================
tank 35 pH instead of 36 (band up 1.4%)     top 145.01 GHz, P2 there  P2 -9.73 dBm at 146 GHz  fast_hot band bottom
                                            -23.9 dBm                 (met)                    134.19 GHz, span_low
                                                                                               missed
collector inductor of the output match      top 143.30 GHz, P2 there  P2 -10.23 dBm            slow_cold P2 -8.90
31 pH instead of 35                         -22.2 dBm                                          dBm (better by 0.2)
ten tail units a side instead of eight      (first attempt above)     P2 -10.86 dBm, band      3.3 mW more at tt
                                                                      down 1.1 GHz
==========================================  ========================  =======================  =====================

At slow, hot and low supply the band top needs 2.7 GHz more, and the swing there is lost at the
top of the tuning whatever the tank and the output. A centring of the tank scales both ends of
every corner's band alike: slow_hot_low's top (143.3 GHz) needs the band moved up by at least
1.9%, and fast_hot's bottom (132.52 GHz) allows at most 1.1%, so no centring meets both, and P2
at slow_hot_low's top would still be 12 dB short. This crossing is out of reach with the present
varactor and core. At the slow HBT with
fast passives only the P2 at 146 GHz misses, and a raised band meets it, at the cost of span_low
at fast_hot.

The fix taken is half of each: a 35.5 pH tank (band up 0.7%) and the 31 pH collector inductor.
The same scratch runs of that pair read P2 = -9.83 dBm at 146 GHz at hbt_slow_passives_fast (met
by 0.17 dB) with its band at 128.11 to 148.60 GHz, the fast_hot band bottom at 133.40 GHz (met by
0.6 GHz), and ``model`` at tt -80.15 dBc/Hz (the 140 GHz point moves from Vtune = 0.485 to
0.459 V, where K is 35.8 GHz/V) with a model error of 0.60%. The stretch row span_low_stretch,
met before at 127.98 GHz, is given up for it (128.80 GHz at tt in that run).

The CI run of commit 5f145a0, which carries the fix, confirms the three corners (fast_hot band
bottom 133.40 GHz, slow_cold band top 147.24 GHz and P2 at least -8.48 dBm across the span,
phase noise -80.18 dBc/Hz at tt). ``tune`` at slow_hot_low on the same tree reads 124.94 to
144.15 GHz, with P2 from -6.6 dBm at the bottom to -22.9 dBm at the top and -11.2 dBm already at
134 GHz. That crossing alone stays in ``signoff/pending``, under the keys of the crossings
configuration's rows span_high and p2_span.

Mismatch
--------

Row ``fund_rejection`` draws the 16 mismatch samples at tt in every ``signoff run``; ``make
mismatch`` draws them at slow_cold and fast_hot. Each sample searches Vtune for 140 GHz with the
``reject`` bench and prints the fundamental's rejection below the second harmonic and the phase
between the emitters, which every bench holds to 180 +- 5 degrees.

At tt (``.ci/run`` of commit 5f145a0; the search takes one run where the sample lands within
0.5 GHz of 140 GHz at Vtune = 0.459 V, and two otherwise, the second one step along the tt
curve's slope):

======  ===========  =============  ========  ====
sample  phase (deg)  rejection, dB  Vtune, V  runs
======  ===========  =============  ========  ====
1       179.71       49.3           0.444     2
2       179.98       56.0           0.459     1
3       179.92       49.0           0.459     1
4       179.94       58.1           0.459     1
5       179.93       40.1           0.459     1
6       180.68       48.1           0.459     1
7       179.48       44.9           0.459     1
8       180.71       47.1           0.434     2
9       180.58       42.0           0.459     1
10      181.01       39.4           0.459     1
11      180.06       50.4           0.476     2
12      180.32       39.2           0.459     1
13      180.64       46.3           0.459     1
14      179.37       49.6           0.459     1
15      180.02       45.6           0.459     1
16      179.64       56.2           0.492     2
======  ===========  =============  ========  ====

All 16 give a value; the worst rejection is 39.2 dB (sample 12) and the phases lie within
179.37 to 181.01 degrees.

At slow_cold and fast_hot (``make mismatch JOBS=4`` of commit 36554e0's design, with a 36 pH tank
and a 35 pH collector feed, 63 minutes; all 32
samples gave a value, none failed):

======  ===========  =============  =========  ===========  =============  =========
sample  slow_cold    slow_cold      slow_cold  fast_hot     fast_hot       fast_hot
        phase (deg)  rejection, dB  Vtune, V   phase (deg)  rejection, dB  Vtune, V
======  ===========  =============  =========  ===========  =============  =========
1       179.41       46.3           0.618      179.89       48.5           0.282
2       180.11       54.4           0.635      179.91       53.4           0.297
3       180.06       47.0           0.646      179.81       44.6           0.315
4       179.96       54.4           0.644      179.91       56.6           0.311
5       179.45       36.7           0.641      180.16       38.3           0.302
6       180.99       46.6           0.634      180.52       46.9           0.302
7       179.30       43.2           0.638      179.56       42.9           0.299
8       181.09       47.1           0.608      180.59       44.4           0.271
9       180.51       41.8           0.642      180.67       38.2           0.308
10      181.51       37.3           0.637      180.79       37.5           0.298
11      180.02       46.1           0.672      180.11       50.7           0.311
12      179.99       37.7           0.627      180.51       36.6           0.290
13      181.01       45.7           0.642      180.46       44.3           0.303
14      179.06       49.4           0.644      179.50       46.8           0.305
15      180.21       40.7           0.636      179.94       45.6           0.296
16      179.20       58.8           0.693      179.89       50.2           0.331
======  ===========  =============  =========  ===========  =============  =========

The worst rejection is 36.6 dB (fast_hot sample 12) against the row's 15 dB, and the phases stay
within 179.06 to 181.51 degrees. An earlier ``make mismatch`` of commit 99d02e8's design (before
MPD, whose extra device changes the draws) gave 32.3 to 59.9 dB and 177.59 to 181.33 degrees; its
fast_hot sample 16 did not finish, because the machine was restarted during it.

Failures and fixes
------------------

Entries are in the order they were met. Where an entry says "now", it means the design of
that time; the sections above describe the design as committed.

Varactor midpoint too low (core, first cut, scratch run)
   A pmos accumulation varactor, with the first cut's base bias, gave a C(V) midpoint near 0.3 V,
   and the first cut took an nmos inversion varactor instead. The second cut went back to a pmos
   varactor for its Q (see Varactor choice) and re-centred it with the base level and the tune
   feed; ``cv_midpoint`` reads 0.40 V at tt.

Bias diode lifted by body effect (core, scratch run)
   The base-bias stack first used an nmos diode over the npn diode. Its source sat 0.7 V above the
   substrate and its threshold rose, which pushed the base up. The nmos was replaced by a pmos
   diode in its own n-well with the well on its source.

No start-up at Vtune = 1.2 V (core, scratch run)
   With C2 between 400 and 600 fF per emitter the loop gain at the low-capacitance end of the
   varactor fell below one. C2 is now 200 fF per emitter, made as one floating 100 fF cap_cmim
   between the emitters.

Squegging with a high centre-tap resistor (core, first cut, scratch run)
   A 1.16 kohm feed from the bias to ``ct`` gave a slow relaxation of the base DC that chopped the
   oscillation. The undecoupled ``ct`` resistor is now 300 ohm, which still damps the common mode
   (the common-mode kicks of the ``startup`` bench decay at all three corners).

Doubler replica too dense (doubler, scratch run)
   A single small replica did not track the doubler devices at their current density. The replica
   is now two Nx = 10 devices.

Doubler collector collapse (doubler, scratch run)
   The collector feed dropped too much DC at full current and the devices saturated. The drop
   resistor is now 29 ohm.

Doubler collector overshoot at turn-on (doubler, scratch run)
   The collector reached 1.63 V at fast_hot during build-up, before the doubler's own current had
   set the drop. A standing current through the drop resistor, switched on with ``en``, now sets
   the DC level first. The doubler alone at 3 dB more drive peaked at 1.589 V (scratch run at
   fast_hot).

Weak output from an emitter tap (top level)
   The first top level drove the interstage match from the emitters. The emitter swing was only
   39 mV and the doubler input loaded it at about 9 ohm, so the second harmonic came out near
   -20 dBm. The resonant emitter match (54 pH with the doubler's input capacitance) also split
   the tank into two modes, one near 66 GHz and one near 75 GHz, and the core hopped between them
   as L and Vtune changed. The doubler is now driven from the bases through 150 fF per side, with
   a 250 pH shunt inductor to the doubler bias. That shunt resonates near 45 GHz, below the band,
   so it adds no second mode.

Frequency drift from the base-bias node
   With 7.3 kohm feeding the bias node and about 600 fF on it, the time constant was 4.4 ns and
   the frequency drifted 0.13% across the measurement window, which the measurement code refuses
   (limit 0.1%). The feed went to 2.6 kohm with larger diodes and 150 fF of decoupling, and the
   ``lo`` and ``tune`` runs were extended to 4 ns with a 3 ns start. That passed at tt, but the
   first whole ``signoff run`` failed ``tune`` at slow_cold, Vtune = 0.8 V, with a 0.141% drift.
   At that point the tuning slope is steepest, so the slow settling of ``ct`` (1.267 V to
   1.249 V over 8 ns) moved the output by 0.2%. A run with self-heating switched off
   (``selft=0`` on every npn13G2, scratch) drifted the same, so the cause is electrical. The
   feed is now 1.3 kohm with a pmos diode four times wider, which keeps the base where it was.
   In a 5 ns scratch run of the same case the drift fell to 0.029%, and the next
   ``signoff run`` refused no ``tune`` point for drift at any corner.

Base DC and C(V) midpoint raised by the bias resistor
   A 1 kohm resistor in the bias stack lifted the base DC and pushed the C(V) midpoint above
   0.8 V. It was removed.

Amplitude too small at high Vtune
   With three tail units per side the base amplitude fell at Vtune = 1.2 V. The tail now has four
   Nx = 7 units per side with 19 um wide rppd degeneration, and the tank inductance went from
   63 pH to 52 pH to bring the band back to 140 GHz.

Tail current rises when oscillating
   The DC operating point draws 22 mA from vcc, but the oscillating LO draws about 31 mA, because
   class-C conduction in the core raises the tail's average current. DC power is therefore taken
   from the oscillating transient (``lo`` bench, 3 to 4 ns), never from an operating point.

Varactor oxide above 1.5 V at start-up (first cut; closed in the second cut)
   The ``vce`` bench reads the varactor's gate-to-channel and gate-to-bulk voltages and takes the
   larger. At slow_cold the base DC is 1.24 V and its settled peak about 1.51 V. During build-up
   the amplitude overshoots and ``ct`` still carries a bump from the doubler's bias turn-on, so
   the peak reached 1.59 V about 1.1 ns after ``en`` with the 2.6 kohm bias feed. Three variants
   were tried in scratch runs of the ``en`` edge at slow_cold, Vtune = 0, with that feed:

   ========================================  ==============  =================
   variant                                   peak oxide (V)  emitter low (V)
   ========================================  ==============  =================
   as then built                             1.592           0.286
   ``ct`` resistor halved to 150 ohm         1.582           0.287
   bias pmos diode four times wider          1.550           0.253
   both                                      1.541           0.255
   ========================================  ==============  =================

   The faster bias adopted for the drift above also shortened the overshoot. The last
   ``signoff run`` reads 1.583 V at slow_cold (vcc-ramp and ``en`` cases together), 1.527 V at
   tt and 1.433 V at fast_hot. A lower base also lowers the emitters and takes headroom from the
   tail transistors, which already sit near 0.19 V collector-emitter at the trough. The row
   ``varactor_oxide`` stays pending. The fixes we see are a base bias with a flatter temperature
   slope (the stack's Vbe and Vgs add about 85 mV from tt to slow_cold) or the varactor moved
   between the tune node and the emitter, with the DC block on the base side.

   Closed in the second cut by the pmos varactor, whose oxide sees the base minus the tune node,
   and by gating the base bias with ``en`` (base-bias section): the last whole ``signoff run``
   read 1.472 V at its worst corner, and ``signoff sim ... vce --corner slow_cold`` of the
   committed core 1.478 V.

Timestep failure in the vcc ramp at slow_cold
   After the reference was made to ramp with vcc (below), the ramp case at Vtune = 0 still
   stopped with "Timestep too small" at 1.785 ns on a tail transistor. A 1 Tohm shunt on every
   node (``rshunt=1e12`` in the spice options) let it finish. So did a 0.25 ps step limit, and
   ``maxord=2`` did not. We kept the shunt because it serves every bench and draws nothing that
   the circuit could notice.

Emitter phase off 180 degrees under mismatch (first cut; closed in the second cut)
   In the ``reject`` run, mismatch sample 3 settles with 185.2 degrees between the emitters at
   Vtune = 0.6 V, and the measurement refuses it as not the wanted mode. Its rejection would
   otherwise be fine (the other 15 samples give 27.3 to 51.6 dB). We reran that sample's first
   search point in scratch runs with one group of mismatch taken back to typical at a time:

   ==========================================  =================
   mismatch left out                           emitter phase
   ==========================================  =================
   none (as in CI)                             185.18
   MOS                                         182.35
   resistors                                   181.58
   capacitors                                  181.19
   every npn13G2                               180.25
   core pair Q1, Q2 only (``mm_ok=0``)         178.25
   doubler pair Q3, Q4 only                    184.06
   tail mirror devices only                    179.23
   ==========================================  =================

   The kit draws one area error of 10% for each npn13G2 instance, whatever its Nx, so the
   single Nx = 8 core devices and the tail units carry most of it. Splitting Q1 and Q2 into two
   Nx = 4 devices each gave 185.6 degrees for sample 3 (with new draws, since the instance count
   changed), so it was not kept. The lumped tank has no coupling between its two halves, and a
   coupled differential inductor would hold the halves closer to antiphase. That is the next
   thing to try, and ``fund_rejection`` stays pending until then.

   Closed in the second cut without the coupled inductor: the core pair is eight Nx = 1
   instances a side (Q1[8:1], Q2[8:1]) interleaved ABBA in the layout, so the kit's per-instance
   area errors average over eight draws; the doubler pair is six Nx = 1 instances a side and the
   tail eight Nx = 4 units a side.
   The mismatch section lists every sample's phase and rejection.

Tune node kicked below ground at enable (core, second cut)
   With the stack always on, the ``en`` edge pulled the tune nodes to -0.27 V through the DC
   blocks (see the base-bias section). The stack is now gated by ``en``.

Frequency drift from the DC blocks (core, second cut)
   With 1 pF DC blocks, a 1 pF vtune decoupling cap and 250 ohm feeds, the tune nodes recovered
   from the enable step with a time constant near 0.6 ns, and ``lo`` refused slow_cold runs for
   0.2 to 0.45% of drift. The blocks are now 600 fF, the vtune cap 150 fF and the feeds 100 ohm.

Collector above 1.6 V at fast_hot (doubler and output match, second cut)
   The larger core swing drove the doubler collectors to 1.61 to 1.63 V at fast_hot. The output
   match's drop resistor went from 29 to 32 ohm (1.577 V, ``vce`` at fast_hot).

Disabled core held only by leakage (core, drawn)
   The first CI run of the drawn design stopped ``modes`` at tt: with ``en`` low the feed, ``ct``
   and the bases were tied to nothing but leakage, the operating point of the two LO copies
   failed (gmin and source stepping, then the transient fallback, all failed, with NaN on every
   core node), and the same deck had passed at slow_cold and fast_hot. Scratch runs of that
   deck's operating point found it converging or not with a 0.5 C change of temperature, a
   different gmin or no ``rshunt``, and finding ``ct`` anywhere from 0.40 to 0.43 V when it did.
   A deck with one LO copy and its kicks switched by G sources converged but then stopped with
   "Timestep too small" at the ``en`` edge at all three corners, as the B- and G-source kicks
   had before (ngspice traps below), so it was not kept. An nmos pull-down (MPD,
   1 / 0.13 um, gated by ``en_b``) now holds the feed, and through RF and the tank ``ct`` and
   the bases, at vss while disabled. The operating point then converges at once at tt, and
   ``signoff sim signoff/dband_lo.toml modes --corner tt,slow_cold,fast_hot`` reads t90 of 0.72,
   1.07 and 0.58 ns, every case at 179.9 to 180.1 degrees. ``vce`` at slow_cold and fast_hot is
   unchanged (oxide 1.478 V, collector 1.577 V).

CI over its 30 minutes (``.ci/run`` of commit d224317)
   The model's five whole-LO points took CI from 1582 to 1955 s: the spec stage of
   ``dband_lo`` took 1452 s, its faults 256 s (the bias-diode fault's model run needs a second
   search step and then its slope points), and the core's own configuration 149 s before it.
   The spec stage is bound by CPU (193 minutes of user time on 8 cores), but its last 100 s ran
   only the three ``modes`` decks, which had started late in the configuration's bench order.
   Four changes, none to a bench's circuit or limit: the three configurations run side by side
   under ``make -j``, the longest benches (``tune``, ``model``, ``modes``, ``vce``) come first in
   the configuration, the ``reject`` search takes its second run one step along the tt curve's
   slope (34 GHz/V) instead of at a fixed 0.55 V, which saves a run on the four samples of 16
   that missed 140 GHz by more than 0.5 GHz, and each step of the model's search runs together
   with its own slope points. ``.ci/run`` of commit ed3c6d1 then took 1587 s (the spec stage of
   ``dband_lo`` 1327 s, its faults 196 s), with every figure as before.

Planted faults
--------------

Each ``[[fault]]`` is a patch that signoff applies to a copy, aimed at a row the design meets:
``doubler_r1_via.patch`` (a via left out of the doubler's layout, caught by LVS),
``interstage_cap_width.patch`` (the interstage caps entered too narrow, caught by ``lo_p2_tt``)
and ``bias_diode_fingers.patch`` (MB drawn and entered with a quarter of its fingers, caught by
``phase_noise``). The third was first a tune feed ten times too long. In scratch runs of
``model`` at tt on a patched copy, that feed made the bench refuse its run for a frequency drift of
-0.101% (the 1 kohm feed slows the tune nodes' recovery from ``en``), so the row failed without a
figure; three times too long gave -80.49 dBc/Hz, better than the design, because the larger feed
loads the tank less and the swing grows (0.343 V at the base against 0.310 V) while the feeds'
own term only rose from -93.0 to -89.6. MB with a quarter of its fingers moves the noise at
``ct`` from 319 to 475 ohm and the row to -79.61 dBc/Hz (``signoff sim ... model --corner tt`` of
the patched copy); an eighth of its fingers broke the layout's DRC.

Measurement and bench faults
----------------------------
Core noise grouped by instance name on the extracted core
   The model bench sorts each device's noise into groups by its instance name, and takes the
   core pair and the tail at the emitter and every other group at the base. The extracted core
   names its devices X0, X1, ..., so its pair fell into the bias group and was taken at the base:
   every ``phase_noise`` figure of the extracted core before this fix is wrong (-80.78 dBc/Hz in
   the last whole ``signoff run``, -80.58 in ``signoff sim ... model --corner tt``, both reading
   0% from the core pair). The core's devices are now grouped by their connections (an npn13G2
   on a base is the pair, a MOS gated by a base or a cap_cmim on a tune node the varactor, an
   rppd on a tune node the feed), read from the netlist that the runs include, with unit cases of
   both netlist forms.

Grounded emitter shorts in the model bench
   Shorting each emitter to ground for the noise current picks up the other half's noise and
   grounds ``ct`` through the other inductor. The bench shorts the emitters to each other and
   takes twice the reading for one half; at the bases the same method reads the inductor's
   343 ohm of loss exactly.

A unit test read the product's tank inductance
   ``tests/test_model.py`` checked the value in ``spice/dband_lo.spice``, so every re-centring
   broke it. It now reads a top level written by the test, and only checks the product's value for
   sanity.


Start-up cases read off the wrong copy
   The start-up deck ran three copies of the LO (``xlo``, ``xlo_cm``, ``xlo_dm``), but the
   post-processing read ``xlo`` columns for every case, so the common-mode and differential cases
   failed with a missing column. Each case is now read off the copy whose kick it names, and the
   emitter phase of each case is printed. Since then the kicked copies run in their own deck
   (``modes``, row ``startup_modes``), so that the slow_cold ``startup_time`` row, which needs only
   the noise cases, does not simulate them.

140 GHz search stepped the wrong way
   The reject search took its second point at 0.4 V whenever the first run was below 140 GHz,
   which assumed a falling tuning curve, and then needed extrapolation to come back. The search
   now starts at 0.6 and 0.8 V and interpolates between the nearest runs on each side of
   140 GHz once it has bracketed the target (secant steps before that), within seven runs.

Start-up noise sized by hand
   The start-up noise was 6 uA per 1 ps step across the bases, from 4kT/Rp of the tank. The
   ``kick`` bench's .noise of the whole LO gives 15.6 pA/sqrt(Hz) across the bases at 70 GHz at
   tt, which is 11 uA for 1 ps steps (10.7 uA at slow_cold). The deck now injects 10.5 uA across
   the bases (two grounded sources of 14.8 uA), and row ``startup_kick_size`` keeps the kick no
   larger than the circuit's own noise. Start-up at slow_cold went from 1.42 ns to 1.34 ns.

ngspice traps
-------------

* ``.meas`` cards outside the control block were re-evaluated after ``alter`` and reported
  "failed", so every bench measures inside ``.control``.
* ``wrdata`` prints nine digits, so 0.2 ps steps late in a 4 ns run repeat a printed time. The
  reader keeps the first row of each repeated time and fails if time goes back.
* B- and G-source kicks in the start-up deck ended in "Timestep too small" near 614 ps. The kicks
  are now seeded ``trrandom`` current sources.
* A string comparison in a control-block ``if`` does not work. The benches index word lists
  instead.
* In the vcc-ramp case of ``vce``, a fixed 0.5 mA reference into an unpowered LO made the
  operating point fail at slow_cold. The reference now ramps with vcc, as a bias block on the
  same supply would.
* A one-point ``noise`` run makes no integrated plot, so ``setplot previous`` silently picks the
  previous run's spectrum. The model bench prints right after ``noise`` and checks the frequency.
* A 1 MHz ``.noise`` aborted with "Too many iterations without convergence" while its input source
  had no AC value; ``ac 1`` on that source cured it.
* xschem under ``xvfb-run`` hangs on a modal error when ``PDK`` names another kit, because the kit's
  xschemrc sources files by that name. The schematic picture script sets ``PDK=ihp-sg13g2``.
* In a control block, ``j`` is a function and not the imaginary unit: ``j * x`` leaves the vector
  empty with no error, so a scratch capacitance deck printed nothing. The model bench reads the
  real and imaginary parts of the impedance and does the complex arithmetic in Python.
* A control-block ``echo`` can't index a vector with another variable (``$&fr[$&ii]`` is "no
  such variable"), so a scratch AC sweep printed nothing. The model bench's decks run one AC
  point per loop pass and echo scalars, and scratch sweeps use ``wrdata``.
* Without ``wr_singlescale``, ``wrdata`` writes a scale column before every vector, so a scratch
  reader took the frequency for the real part of Z21. Every bench deck that uses ``wrdata`` sets
  ``wr_singlescale``.
* ``.ci/run`` installs the package editable from its own clone, so ``signoff`` commands started in
  the working copy afterwards ran the clone's older model bench (a fault run named its slope
  points the old way). Rerunning ``pip install -e .`` in the working copy, or setting
  ``PYTHONPATH=python``, puts the working copy's code back in use.
