Design notes
============

These notes keep each failure we met, with its cause and the fix, and the attempts behind every
row that is still open. Figures come from ngspice. Each names its run: ``signoff run`` and
``signoff sim`` runs of the committed configurations can be repeated from the repository, while
a scratch run (a variant that was not kept, or a block on its own) cannot, and says so.

Varactor choice
---------------

C1 is an ``sg13_lv_pmos`` varactor with its gate on the base, in two sections per side (14 and
18 fingers of 1 um by 1 um), each in its own n-well on its own tuning node and each in series with
its own cap_cmim DC block of 25 um^2 per finger to the emitter. The wells are fed from ``vtune``
by resistive dividers of about 300 ohm (section Tuning gain and the split varactor). The sources
and drains of both sections sit on the low section's well, ``tune_lo``.

The first cut used an ``sg13_lv_nmos`` inversion varactor, which had a Q of about 14 at 70 GHz
where its capacitance is high, an edge steep enough to put 140 GHz on 43 GHz/V, and a gate oxide
that saw the whole base voltage. The pmos varactor's Q is 217 to 860 (scratch AC runs of one
device at 70 GHz), and its oxide sees the base minus its well.

The first release's single pmos varactor had its source, drain and well all on one tuning node.
At fast_hot the base sits at about 1.09 V and the swing is largest, so above Vtune = 1.0 V the
gate swung far enough below the well for holes from the source and drain to invert the channel,
and the tuning curve folded back from 155.16 to 152.04 GHz (CI run of commit 5f145a0). The three
gate lengths tried then (0.5, 1 and 2 um) all folded, because the length does not move the
inversion point. With the sources and drains on ``tune_lo``, which never rises above about
0.85 V, no inversion layer forms at any corner, and ``cv_monotonic`` is met at all three corners
and at the four crossings (Corner crossings). Source and drain on vss would have removed the fold
as well and widened the range by about 2%, but then the gate-to-drain oxide sees the whole base
swing, 1.53 to 1.60 V at tt and slow_cold in scratch runs, against the 1.5 V of
``varactor_oxide``. On ``tune_lo`` they follow the emitter at RF through the DC block, as the
wells do.

Tuning gain and the split varactor
----------------------------------

Every low-frequency noise voltage on a tuning node reaches the phase noise at the local tuning
gain, so the gain where the curve passes 140 GHz is held near the average over 0 to 1.2 V (row
``k_flatness``, at most 1.1). A single pmos varactor cannot do that. Its C(V) edge is about
0.3 V wide and sits near Vtune = 0.4 V, so the first release put 140 GHz on a local gain of
1.75 times the average at tt and 2.07 at fast_hot (``tune`` at tt and fast_hot on commit 9d3c4fc).

The varactor of each side is now two sections whose wells sit on their own tuning nodes, fed from
``vtune`` by resistive dividers. The high section (``tune_hi``, 14 fingers) follows ``vtune`` by 0.9
and ``vcc`` by 0.1, so its edge falls near the bottom of the range. The low section (``tune_lo``, 18
fingers) follows ``vtune`` by 0.7 and sits on vss otherwise, so its edge falls near the top. Each
divider has about 300 ohm of Thevenin resistance. A larger one settles too slowly after ``en`` (the
first attempt below), and a smaller one loads the driver more. As built, the four dividers make
``vtune`` a DC load of about 500 ohm to 0.3 vcc (333 ohm and 3 kohm to vcc, 429 ohm and 1 kohm to
vss, on each side), so the 100 ohm driver leaves the pin at about 0.08 to 1.08 V and carries up to
1.25 mA; the datasheet states the load. The sources and drains of both sections sit on ``tune_lo``.
There they follow the emitter at RF, so the gate-to-drain oxide sees no more than the gate-to-well
oxide, and ``tune_lo`` never rises above about 0.85 V (0.7 of the top of Vtune), so no inversion
layer forms and the C(V) stays monotonic at every corner (the first release folded above
Vtune = 1.0 V at fast_hot).

The attempts, each a scratch run of the whole LO on the extracted core of commit 9d3c4fc with its
varactor fingers, DC blocks and feeds rewritten in the netlist (ideal resistors), the tank
re-centred for each variant and ``tune``'s seven points at each corner. "Span" is the band
bottom at fast_hot and the band top at slow_cold, and "ratio" the row's figure at tt, fast_hot
and slow_cold.

==================================================  =================  ==================  ======================
variant                                             ratio              span (GHz)          why not kept
==================================================  =================  ==================  ======================
single section, source and drain on vss (AC only)   1.73, 1.79, 1.52   range +4.8%         gain as steep as before
24 fingers, vcc and vss dividers, 1 kohm            1.06 at tt         not run             drifts 0.12 to 0.14%
28 fingers, vcc and vss dividers, 500 ohm           1.07, 1.06, 1.14   134.24 / 144.85     span, slow_cold drift
32 fingers, ct and vss dividers, 500 ohm            1.04, 1.04, 1.12   134.41 / 144.53     span, drift
28 fingers, ct and vss, 300 ohm, S/D on vss         1.13, 1.19, 1.08   133.12 / 146.56     oxide 1.54 V at tt
the same with the tail filter and 150 fF C2         1.13, 1.16, 1.04   132.86 / 144.79     oxide, span
as kept: 32 fingers, vcc and vss, S/D on tune_lo,   1.22, 1.25, 1.17   133.37 / 147.16     ratio above 1.1
tail filter, 200 fF C2
==================================================  =================  ==================  ======================

On the drawn core, with C2 re-centred to 235 fF, the kept variant reads 1.22 at tt, 1.28 at
fast_hot and 1.16 at slow_cold, with the span at 133.05 / 146.88 GHz (the CI runs of commits
7733566 and 0a5e0a6). The local K at 140 GHz at
tt fell from 33.0 to 24.7 GHz/V on ``tune``'s 0.2 V steps.

The sources and drains on vss gave the most range, because the overlap and junction charge
then goes to ground instead of through the DC block, but the gate-to-drain oxide then sees the
whole base swing: 1.53 to 1.60 V at tt and slow_cold against the 1.5 V row. Referring the high
section to ``ct`` instead of ``vcc`` cut the corner spread of the band by about 2% but loaded
``ct`` by 0.5 mA, which pulled the base down at low Vtune and cost the tail 60 mV of headroom.
The ratio stays above 1.1 because the corners move the band across the sections: the base, and
with it every varactor's gate, sits 230 mV higher at slow_cold than at fast_hot, so 140 GHz falls
at Vtune of about 0.3 V at fast_hot and 0.85 V at slow_cold, and no two-section curve that also
keeps the span at both corners is flat over that whole stretch. ``k_flatness`` therefore stays
in ``signoff/pending`` with its figures.

Base bias and start-up
----------------------

The base is held by a pmos diode (MB) over sixteen diode-connected npn13G2 (QB), fed from vcc
through a 5.5 um wide rppd (RF) and a pmos switch (MS) on ``en``; with ``en`` low an nmos
(MPD, 1 / 0.13 um) holds the feed, and through RF and the tank ``ct`` and the bases, at vss. The centre tap ``ct`` is the top
of that stack itself, with a small series RC (RC, CM) for the common mode, so the base sees the
stack's low impedance instead of the first cut's 300 ohm feed. Four things set this bias, and they
pull against each other:

* Noise. At 1 MHz the noise at ``ct`` is the 1/f noise of the MOS devices in the stack's path:
  the enable switch MS and MB (section Noise at the centre tap). In scratch ``.noise`` runs of the
  stack alone at tt, MB at 1920 / 0.13 um gave 200 to 300 ohm of noise, 1920 / 0.3 um about
  90 ohm and 3840 / 0.3 um about 70 ohm. The npn diodes alone give about 35 ohm. No stack of npn
  diodes reaches the base level without a MOS or a resistor, and an RC filter at 1 MHz needs
  nanofarads, so we found no way to the plan's 50 ohm at ``ct``.
* Start-up. MB's gate capacitance must be charged from the feed after ``en``. With MB at
  1920 / 0.3 um the slow_cold start-up took 2.2 to 2.5 ns in scratch ``startup`` runs; with
  2880 / 0.13 um and a 4.5 um feed it took 1.8 to 2.0 ns on the schematic, and with the drawn
  core and a 5.5 um feed 1.02 ns (``signoff sim signoff/dband_lo.toml startup --corner
  slow_cold``, extracted). With the split varactor, the tail filter and the larger MS it takes
  1.10 ns (the CI run of commit 7733566). At Vtune = 1.2 V the oscillation only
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
  0.6 V reads a base peak of 1.604 V at slow_cold, 1.551 V at tt and 1.458 V at fast_hot (the
  CI run of commit 7733566). That budget was set for an oxide that sees the whole base voltage;
  the pmos varactor's oxide sees the base minus its well, and ``varactor_oxide`` reads 1.405 V at
  worst, so the row it served is met.

Noise at the centre tap
-----------------------

The first release read 319 ohm of noise at ``ct`` at 1 MHz, and its notes blamed MB's 1/f
noise. A scratch ``.noise`` run of the extracted LO at tt, with each device's share printed,
says otherwise: 69% of the noise power at ``ct`` is the 1/f noise of the enable switch MS
(20 um / 0.13 um, in triode and carrying the stack's 2 mA), 24% is MB, 5% the sixteen QB and 4%
the feed resistor RF. MS is now 80 um / 0.52 um, sixteen times the gate area at the same on
resistance, and the inverter's nmos MI2 grew from 0.5 to 4 um so that MS still turns on within
the start-up budget.

==========================================  ==========  =============  ================================
variant (scratch, tt, old varactor)         ct noise    base level     start-up, slow_cold
==========================================  ==========  =============  ================================
first release                               319 ohm     1.229 V        1.02 ns
MS 40 / 0.26 um                             155 ohm     1.229 V        not run
MS 80 / 0.52 um (kept)                      118 ohm     1.229 V        not run alone
MS 80 / 0.52, MB 288 fingers at 0.15 um     85 ohm      1.207 V        1.34 ns; base settles too slowly
MS 80 / 0.52, MB 288 fingers at 0.13 um     89 ohm      1.207 V        not run
MS 80 / 0.52, MB wider fingers (30 um)      107 ohm     1.289 V        not run; base too high
==========================================  ==========  =============  ================================

Doubling MB's fingers reaches the 90 ohm of row ``ct_quiet``, but its gate then holds about
13 pF, which the 2 mA feed charges slowly: with the split varactor the base at slow_cold was
still rising at 3.5 ns (1.11 V at 1 ns, 1.25 V at 3.5 ns) and ``core`` refused the run for a
0.19% drift. Wider fingers at the same count raised the base instead of lowering it. MB stays at
144 fingers, so ``ct_quiet`` stays open with the figure of the design as built.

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
over a cycle is read at every corner and both tuning ends by ``vce`` (section Headroom and
oxide).

Tail noise filter
-----------------

The tail mirror's white noise was a quarter of the noise current at each emitter. Each emitter
now reaches its tail through a 200 pH ``ind_q15`` (at the top level, like the tank), and each
tail node carries a 112 fF cap_cmim (CTP, CTN in ``tail_mirror``). With the tail's own 98 fF
the filter resonates near 24 GHz, well below the band, so only about a seventh of the tail's
noise current at 70 GHz reaches the emitter. The filter also takes the emitter's swing off the
tail's collector, which is what lifts the tail's headroom (row ``tail_headroom``). Its series
resistance drops 45 mV of DC.

The attempts, each a ``model`` run at tt on the first release's extracted core and doubler
(scratch configurations, tank 35.5 pH unless noted):

=====================================  ======  =======  ======  ================  =========================
variant                                total   devices  tank    K (GHz/V)         kept?
=====================================  ======  =======  ======  ================  =========================
first release                          -80.18  -84.11   -91.02  35.6              first release
200 pH, 112 fF                         -83.55  -86.83   -93.17  21.9              band 4% high
200 pH, 112 fF, tank 38.5 pH           -82.23  -86.75   -92.92  29.4              span_low missed at fast_hot
100 pH, 309 fF                         -82.85  -86.06   -93.03  23.9              range 17.8 GHz
400 pH, 55 fF                          -82.07  -86.94   -92.82  30.7              91 mV of DC drop
200 pH, 112 fF, C2 148 fF              -81.50  -87.41   -92.17  34.7              range back
=====================================  ======  =======  ======  ================  =========================

The filter removes the tail's own capacitance from the emitter , which had been part of the tap
capacitor, so the tap ratio rose from 0.34 to 0.46, the swing grew and the band shrank and moved
up. A larger floating C2 gives the range back: 148 fF in the scratch runs above, and 235 fF,
2.35 times the first release's 100 fF, once the split varactor was in (Tuning range and the
corners). Every
``modes`` case still settles at 180 degrees at all three corners: the common mode has no tap
capacitor, and the filter's series resonance at 24 GHz finds no loop gain there.

Headroom and oxide
------------------

The ``vce`` bench starts the whole LO from the ``en`` edge and from a vcc ramp at both tuning
ends and reads, besides the peak collector-emitter voltage of every npn13G2:

* ``tail_vce_min_v``, the tail units' lowest collector-emitter voltage over a cycle, and
  ``tail_vbc_max_v``, their largest forward base-collector voltage, over 2.0 to 2.5 ns of each
  run. At slow_cold the tail's trough still rises for about 1 ns after start-up as the base
  settles, so the window starts at 2 ns; scratch runs of the same deck to 4 ns read within 1 mV of
  the window's figure at tt and fast_hot and 7 mV lower (pessimistic) at slow_cold. The post
  refuses a window whose two halves differ by more than 10 mV.
* ``mos_vox_max_v``, the largest of ``|Vg - Vs|``, ``|Vg - Vd|`` and ``|Vg - Vb|`` of every MOS
  device of the LO, enabled and disabled (the first 100 ps of each ``en``-edge run), at both tuning
  ends. Its limit is 1.65 V (row ``mos_oxide``): the kit's process specification (SG13G2 Process
  Specification, sections on the NMOS and PMOS devices) allows V_GS up to 1.65 V at 125 C for the
  thin-oxide devices, and the kit's own standard cells are characterised up to 1.65 V. The varactor
  keeps its own 1.5 V row, ``varactor_oxide``, as before.

The first release's tail missed the plan's 0.25 V at fast_hot and Vtune = 0 (0.230 V, with its
base-collector junction forward by 0.53 V), because the tail sat on the emitter and carried the
emitter's whole swing. The notes then gave 0.34 V at slow_cold from ``lo`` at Vtune = 0.6 V,
which was not the worst place. With the tail filter the tail's collector no longer follows the
emitter, and the CI run of commit 7733566 reads 0.265 V at its worst corner. The worst gate oxide is the tail
mirror's MN2 (gate to source) during the ``en`` edge, when the tail's inverter output kicks
about 40 mV above vcc through the 1 kohm ``en`` driver: 1.613 V at fast_hot against 1.65 V.

Phase noise
-----------

The ``model`` bench in the CI run of commit 7733566 reads -83.87 dBc/Hz at 1 MHz from 140 GHz at tt (Vtune = 0.58 V),
which meets both ``phase_noise`` (-80) and our own ``phase_noise_margin`` (-83). The first
release read -80.18 (CI run of commit 5f145a0). The terms, before and after:

===========================  ===============  ===============
term (dBc/Hz)                first release    this design
===========================  ===============  ===============
devices (core pair, tail)    -84.11           -89.71
tank                         -91.02           -93.21
FM from ``ct``               -84.76           -89.40
FM from the tuning feeds     -92.82           -90.18
FM from the 100 ohm driver   -89.79           -93.51
total                        -80.18           -83.87
local K (GHz/V)              35.6             25.2
noise at ``ct``              319 ohm          117.6 ohm
===========================  ===============  ===============

Four changes did it, each described in its own section: the split varactor took the local K at
140 GHz from 35.6 to about 25 GHz/V, the tail filter took the tail's noise off the emitters
(the tail's share of the emitter's noise current fell from 25.6% to 0.65%), the larger
bias switch MS took the noise at ``ct`` from 319 to about 118 ohm, and the larger swing of the
new core raised Vb. The FM terms now take each node at its own measured gain (section Frequency
model): on this design ``ct`` moves the output at -34.3 GHz/V, the two high-section wells at
about 4 GHz/V each and the two low-section wells at about 13 GHz/V each, so the feeds of the low
section, with about 360 ohm of noise at each well, give the largest FM term.

The stretch row (-86 dBc/Hz) is 2.1 dB away. The first release's notes called it out of
reach because the tank's Q is fixed at 15. That reasoning was wrong: the base was loaded to a Q of
about 8.3, and K was a lever. The levers tried in this round, in the order the design review
gave them, were the flat K (split varactor), a quieter ``ct``, the tail filter and an unloaded
base. What remains is spread over four terms within 4 dB of each other (devices -89.71, ``ct``
-89.40, feeds -90.18, tank -93.21), so no single lever gives the 2 dB that are missing. The
nearest ones: the feeds at a lower Thevenin resistance (150 ohm would give about 3 dB on their
term but load the driver twice as much), ``ct`` at 90 ohm (about 1 dB on its term, but MB then
holds the base back at slow_cold, section Noise at the centre tap), and the doubler's share of
the base loss (a 100 fF interstage cap took 0.4 dB off the total in a scratch run but put the
doubler collector at 1.625 V at fast_hot). The doubler and the tail filter are also the two
places where a coupled or higher-Q inductor would pay, which the specification's Q = 15 model
does not allow us to claim.

The first cut read -73.34 dBc/Hz (``signoff sim ... model --corner tt`` of that design), and the
resize that led to the first release went through these variants, each a scratch ``model`` run
at tt on the schematic:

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

Frequency model
---------------

The model's tuning curve is the tank's resonance with the base capacitance, Cb(V) =
Cb,ss(V) + dC. Cb,ss is the small-signal base capacitance of the extracted LO at its DC
operating point, read from an AC run at 70 GHz over Vtune in 0.05 V steps, with the two tank
halves taken out of the impedance across the bases. dC is the charge that the oscillation adds
(large-signal Cpi and varactor), held across the band. The tank's own resistance (Q = 15 at
70 GHz) is kept in the resonance.

dC now comes from a block run, the ``core`` bench's circuit (the drawn core with its tank, tail
filter, tail and the doubler as its load) at that bench's own Vtune of 0.6 V, which the model
bench runs itself. The first release read it from the whole-LO run at the 140 GHz point, which
lies between two of the five points that ``model_agreement`` judges (review case U2). The block
run's circuit and Vtune are those of the 0.6 V agreement point, so the model's error there is
zero by construction. Beside the row's figure the bench therefore prints ``fout_error_uncal_pct``
(no shift at all) and ``fout_error_loo_pct`` (each point predicted with the shift taken from the
other four whole-LO runs). In the CI run of commit 7733566 they read:

==========================  ==========================  ==========================
``fout_error_pct`` (row)    ``fout_error_uncal_pct``    ``fout_error_loo_pct``
==========================  ==========================  ==========================
0.98%                       1.23%                       1.04%
==========================  ==========================  ==========================

dC is 2.08 fF against the first release's 7.5 fF. The split varactor's C(V) is close to straight
over the swing, so its large-signal capacitance departs less from the small-signal one. The model reads low at the bottom of the band and high at the
top by about 1%, which a single dC does not follow.

The FM terms take each low-frequency node at its own gain. The bench pushes 20 uA into ``ct``,
``vtune`` and each tuning node in turn, both ways, at the 140 GHz point, reads Cb from an AC run
at 70 GHz each time, and solves for dCb/dV of each node. A node's gain is K times its dCb/dV over
Cb's slope with vtune, and its ratio to ``vtune`` is its DC move when ``vtune`` moves. Each tuning
node's term takes its own noise minus its ratio squared times the noise at ``vtune``, which the
driver's term already counts. On the first release's core each tuning node read 0.50 K at a
ratio of 1, and ``ct`` read 0.92 K, not the full K, because raising the base also shifts the
transistors' own capacitance the other way.

The doubler's drive (S3) is the power that its load at each base takes from the swing. Its load
is the doubler group's share of the base noise read as a resistance, 481 ohm at each base at
tt.

Amplitude and leakage model
---------------------------

The model's amplitude is a describing function of the core. The AC run that gives Cb,ss also
gives the net small-signal conductance at each base, G, with the tank in place. The loss at each base, Gl, is the noise across the bases of
everything but the core and its tail, read as a conductance, from a .noise run at each point's
model frequency. The core alone then gives r = 1 - G/Gl times the loss, and its fundamental
conductance falls as an exponential junction's, by 2 I1(x) / (x I0(x)) at a drive of x scale
voltages. The swing settles where that factor is 1/r. The scale voltage at the base is read once
from the 140 GHz transient of the model's own search (a run that no row judges) and held across
the band. At tt it is about three times kT/q, because the junction sees only part of the base
swing and the series resistances soften it at 70 GHz.

The doubler part takes a push-push pair near class B, whose collector current is a full-wave
rectified sine. Its second harmonic, 4 g Vd / (3 pi), grows as the drive at each base, and the
output match turns it into power through its transimpedance Z21 at 2 f0, read from an AC run with
a unit current into the collector. P2 at each point is the 140 GHz run's P2 scaled by the drive
and by Z21. The fundamentals cancel at the collector except for two imbalances: a common-mode
share c = Vc/Vd of the drive adds g Vc, and a current mismatch d between the pair adds g d Vd / 2.
Against the second harmonic that is (3 pi / 4) c + (3 pi / 8) d, weighed by Z21 at f0 and 2 f0
(figures below).

The ``model`` bench in the CI run of commit 7733566 (tt, extracted core and doubler) reads:

======  ==============  =================  ================  ==================
Vtune   r (excess)      base swing, model  P2, model         rejection, model
        at the point    and extracted      and extracted     and extracted
======  ==============  =================  ================  ==================
0       2.41            0.318 / 0.352 V    +0.35 / +1.00     67.6 / 65.4 dB
0.3     2.44            0.323 / 0.340 V    +0.51 / +0.86     66.9 / 64.2 dB
0.6     2.39            0.315 / 0.313 V    +0.05 / +0.02     64.9 / 61.1 dB
0.9     2.26            0.294 / 0.278 V    -0.91 / -1.47     64.2 / 60.8 dB
1.2     2.16            0.278 / 0.251 V    -1.66 / -2.74     64.4 / 61.3 dB
======  ==============  =================  ================  ==================

The worst errors are 10.8% in swing, 1.1 dB in P2 and 3.8 dB in rejection. As in the first
release (10.0%, 2.0 dB and 3.5 dB in the CI run of commit 5f145a0), the swing falls across the
band faster than the model's, and the doubler's output falls faster than the square of its drive,
which the class-B picture does not give. The rejection at nominal comes from the extracted
layouts' own imbalance, a common-mode share of -64 to -65 dB (-82 to -91 dB in the first
release; the false junction that Magic puts on one side's tuning nodes is part of the new
imbalance, Drawn cells), and the class-B equation follows it within 3.8 dB. The scale voltage is
75.7 mV, and Z21 is 11.6 and 32.6 ohm at f0 and 2 f0, so the 15 dB limit of fund_rejection lies at
a common-mode share of 21% of the drive or a 42% current mismatch.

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

The span is won by the varactor's share of the tank: two sections of 14 and 18 fingers per side,
DC blocks of 25 um^2 of MIM per finger, a 235 fF floating C2 (about 470 fF per
emitter in the differential mode) and a 25.65 pH tank, centred on the extracted cells so that
fast_hot's band bottom and slow_cold's band top clear the span by about the same amount. At tt
the band runs 126.96 to 151.29 GHz (the CI run of commit 7733566). Between slow_cold and fast_hot the curve moves by
6 to 8%; part of that is the base level, which moves every varactor gate and sits 230 mV higher at
slow_cold than at fast_hot, because the bias tracks a Vbe and a Vgs (section Base bias and
start-up). The span rows hold with 0.95 GHz at fast_hot's bottom and
0.88 GHz at slow_cold's top.

The first release won its span with a single 16-finger varactor, 200 fF per emitter of C2 and a
35.5 pH tank, and had 0.6 GHz and 1.2 GHz at the same two ends (CI run of commit 5f145a0).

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
* rppd cannot be drawn shorter than 0.5 um (Rppd.e). The first release's 100 ohm tune feeds were
  2 um wide and 0.5 um long; the divider feeds are 2.31 to 11.4 um long.
* Magic drops a port label lying on no paint of the top cell, npn13G2 cells on a 7.0 um pitch break
  pSD.b, and a TopMetal1 strip off a MIM top plate must align with the plate or overhang it by
  1.64 um (TM1.a).
* Magic gives one varactor finger of each source/drain net a source area equal to that net's whole
  Metal1 area (the kit's extraction counts the p-diffusion contact in the Metal1 class, and a
  finger whose source and drain share a net has no area of its own). With the sources and drains
  on vss this put a false 0.55 pF junction (as = 612 um^2, the substrate ring's Metal1) from one
  side's low well to vss, which unbalanced the pair so much that ``core`` read a 137 degree
  emitter phase. With them on ``tune_lo`` the lump is the ``tune_lo`` net's own Metal1 (about
  45 um^2). On the p side it lands on a low-section finger, whose source, drain and well are all
  ``tune_lo``, so it changes nothing; on the n side it lands on a high-section finger and puts
  about 44 fF between ``tune_lo_n`` and ``tune_hi_n``, two nodes that sit at nearly the same RF
  potential. Taken out of the extracted netlist by hand in a scratch ``core`` run at tt, it moved
  the frequency by 0.016 GHz and the fundamental at ``rfout`` by 3 dB (66.3 to 69.5 dB below the
  second harmonic). Which finger Magic picks follows its device order, which we could not steer
  from the layout, so the extracted netlist that signoff simulates carries it.
* Each varactor section is its own n-well. The kit's deck draws a buried n-layer under any n-well
  wider than 2.99 um and then asks for 3.2 um between wells of different nets (NBL.c, NBL.d), so
  the two sections sit 3.95 um apart; the source/drain strips must also keep 0.15 um from the outer
  row's base straps, which sets how low the low section sits.

Corner crossings
----------------

``make crossings`` runs ``lo``, ``tune`` and ``cv`` on the extracted cells at four crossings that
the specification's ranges allow (``signoff sim signoff/sweeps/crossings.toml lo tune cv`` on the
design of commit 9a74cdd, four cores, about 20 minutes):

========================================  ======================  ====================  ==================  =========  ======
crossing                                  span over Vtune (GHz)   lowest P2 in band     lo at 0.6 V         K ratio    C(V)
========================================  ======================  ====================  ==================  =========  ======
ss, 85 C, 1.425 V, passives wcs           123.72 to 145.22        -18.91 dBm at the     -10.10 dBm,         1.04       monotonic
                                                                  top (145.22 GHz),     33.9 mW
                                                                  -9.3 at 134 GHz
ff, -20 C, 1.425 V, passives bcs          129.65 to 155.96        -0.63 dBm             +0.09 dBm, 56.8 mW  1.25       monotonic
HBT wcs, MIM and rppd bcs, tt, 1.5 V      128.01 to 149.89        -6.03 dBm             -3.95 dBm, 44.7 mW  1.23       monotonic
HBT bcs, MIM and rppd wcs, tt, 1.5 V      125.63 to 152.72        +1.22 dBm             +1.39 dBm, 55.1 mW  1.22       monotonic
========================================  ======================  ====================  ==================  =========  ======

The varactor stays monotonic at every crossing, and the slow HBT with fast passives, which missed
``p2_span`` by 0.4 dB in the first release, now holds it by 4 dB. The slow, hot crossing fails, at
both supply ends. ``make crossings`` runs it at 1.425 V, where its swing falls from 0.25 V at Vtune
= 0 to 0.12 V at 1.2 V, so the band top reaches 145.22 GHz (144.15 in the first release), P2 falls
to -18.9 dBm there (-22.9 before), and ``lo`` at Vtune = 0.6 V reads -10.10 dBm, just below the -10
dBm of ``lo_p2``. At 1.575 V, which ``make crossings`` does not run, the band top also falls short
of 146 GHz and P2 falls below -10 dBm across the top of the span, for the same cause: at the slow
HBT and 85 C the swing falls as Vtune rises, whatever the supply. Both stay in ``signoff/pending``
under the crossings configuration's rows span_high and p2_span (the 1.425 V case also under lo_p2
and lo_p2_tt), and k_flatness misses at three crossings as it does at the corners.

The first release's attempts on this crossing, each a scratch copy with one change (``tune`` at
slow_hot_low, extracted core and doubler):

==========================================  ========================  =======================  =====================
change                                      slow_hot_low              hbt_slow_passives_fast   cost elsewhere
==========================================  ========================  =======================  =====================
ten tail units a side instead of eight      top 142.3 GHz, P2 there   P2 -10.86 dBm, band      3.3 mW more at tt
                                            -22.7 dBm                 down 1.1 GHz
tank 35 pH instead of 36 (band up 1.4%)     top 145.01 GHz, P2 there  P2 -9.73 dBm at 146 GHz  fast_hot band bottom
                                            -23.9 dBm                 (met)                    134.19 GHz, span_low
                                                                                               missed
collector inductor of the output match      top 143.30 GHz, P2 there  P2 -10.23 dBm            slow_cold P2 -8.90
31 pH instead of 35                         -22.2 dBm                                          dBm (better by 0.2)
==========================================  ========================  =======================  =====================

The split varactor and the tail filter of this design are a fourth attempt, and gain 1.1 GHz at
the top and 4 dB of P2 there. What is left is the core's loop gain at the slow, hot HBT with a
small C1: the swing at the top of the tuning falls to half of its value at the bottom, whatever
the tank, the output match or the tail current. A band trim (architecture, Beyond the
specification) is the fix we see: two or three bits of switched capacitance at the tank would let
the varactor cover the band at that crossing from a higher C1.

Mismatch
--------

Row ``fund_rejection`` draws the 16 mismatch samples at tt in every ``signoff run``; ``make
mismatch`` draws them at slow_cold and fast_hot. Each sample searches Vtune for 140 GHz with the
``reject`` bench and prints the fundamental's rejection below the second harmonic and the phase
between the emitters, which every bench holds to 180 +- 5 degrees.

At tt (the CI run of commit 7733566; the search takes one run where the sample lands within 0.5 GHz of 140 GHz at
Vtune = 0.58 V, and two otherwise, the second one step along the tt curve's slope):

======  ===========  =============  ========  ====
sample  phase (deg)  rejection, dB  Vtune, V  runs
======  ===========  =============  ========  ====
1       178.81       47.2           0.580     1
2       179.99       39.6           0.580     1
3       179.09       37.2           0.617     2
4       178.99       33.1           0.580     1
5       180.22       56.1           0.580     1
6       182.15       39.8           0.580     1
7       177.62       31.9           0.580     1
8       178.85       62.2           0.580     1
9       179.34       40.2           0.580     1
10      180.16       39.9           0.580     1
11      178.53       44.9           0.580     1
12      183.35       27.7           0.616     2
13      179.60       44.2           0.580     1
14      179.67       29.9           0.580     1
15      177.54       35.5           0.580     1
16      179.86       45.4           0.580     1
======  ===========  =============  ========  ====

At slow_cold and fast_hot (``make mismatch JOBS=4`` on the design of commit 9a74cdd, about
30 minutes beside ``make crossings``; all 32 samples gave a value, each in two runs):

======  ===========  =============  =========  ===========  =============  =========
sample  slow_cold    slow_cold      slow_cold  fast_hot     fast_hot       fast_hot
        phase (deg)  rejection, dB  Vtune, V   phase (deg)  rejection, dB  Vtune, V
======  ===========  =============  =========  ===========  =============  =========
1       178.13       52.5           0.834      179.15       43.8           0.316
2       180.86       37.6           0.829      179.83       42.8           0.304
3       179.08       36.5           0.846      179.28       37.4           0.342
4       180.10       32.0           0.832      178.90       34.6           0.298
5       180.49       57.4           0.824      180.07       53.8           0.287
6       182.73       39.2           0.833      181.60       36.6           0.297
7       177.28       32.3           0.820      178.07       31.8           0.280
8       177.99       56.1           0.830      179.29       55.7           0.288
9       178.22       38.1           0.832      179.66       45.8           0.295
10      180.36       40.5           0.838      180.02       42.3           0.306
11      177.86       43.7           0.833      178.84       56.1           0.302
12      183.68       27.8           0.852      182.60       27.3           0.335
13      179.15       43.9           0.840      179.73       48.9           0.306
14      181.05       29.3           0.821      179.33       32.2           0.282
15      176.97       36.6           0.832      178.04       33.4           0.312
16      179.42       43.5           0.831      179.94       49.1           0.298
======  ===========  =============  =========  ===========  =============  =========

The worst rejection is 27.3 dB (fast_hot sample 12) against the row's 15 dB, and the phases stay
within 176.97 to 183.68 degrees. Sample 12 is also the worst at tt. The first release's worst was
36.6 dB at fast_hot and 39.2 dB at tt. The rejection fell with this core, which drives the
doubler harder; we did not separate the causes.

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
   ``dband_lo`` 1327 s, its faults 196 s), with every figure as before. The split varactor, the tail filter and the new rows added no bench: the CI run of
   commit 7733566 on a clean clone took 1386 s, the spec stage of ``dband_lo`` 1120 s and its
   faults 210 s.

Noise at ``ct`` put on the wrong device (first release's notes)
   The notes said MB's 1/f noise set the noise at ``ct``. A ``.noise`` run with each device's
   share printed found the enable switch MS at 69% of it. MS is now 80 / 0.52 um (section Noise
   at the centre tap).

Tuning dividers that settled too slowly (core, split varactor, scratch runs)
   With 1 kohm of Thevenin resistance the tuning wells recovered from the ``en`` step with a time
   constant near 1 ns, and ``lo`` refused the runs for 0.12 to 0.14% of drift at tt; with 500 ohm
   slow_cold still drifted up to 0.15%. The dividers are 300 ohm and the DC blocks 25 um^2 per
   finger, and the worst drift is under 0.07%.

Varactor source and drain on vss (core, split varactor, scratch runs and a drawn variant)
   This removed the fold and gave the most range, but the gate-to-drain oxide then sees the whole
   base swing (1.53 to 1.60 V at tt and slow_cold against 1.5 V), and Magic lumped the vss ring's
   Metal1 into one finger as a 0.55 pF junction (Drawn cells). The sources and drains are on
   ``tune_lo``.

Doubled MB held the base back (core, drawn variant)
   MB at 288 fingers brought ``ct`` to 85 to 89 ohm of noise, but its 13 pF of gate took so long
   to charge that the base at slow_cold was still rising at 3.5 ns, and ``core`` refused the run
   for 0.19% of drift. MB is back at 144 fingers.

Tail filter shrank the band (top level)
   The tail's own 98 fF had been part of the emitters' tap capacitance. Behind the filter's
   200 pH it no longer is, so the tap ratio rose from 0.34 to 0.46 and the band moved up and
   narrowed until ``span_low`` missed at fast_hot (136.91 GHz, scratch ``tune`` of the filter on the
   first release's core). C2 went from 100 to 235 fF to give the tap capacitance back.

Larger drive took the doubler collector to 1.597 V (output match)
   The new core's swing raised the doubler's drive, and ``vce_peak`` read 1.5968 V at fast_hot
   with the 32 ohm drop (``signoff run signoff/dband_lo.toml`` of the integration before the
   fix). The drop is 34 ohm, and ``vce`` at fast_hot reads 1.5765 V, where the core's own
   collector-emitter voltage is now the largest.

Faults no longer caught
   The stronger design moved both circuit faults' figures without failing their rows:
   ``interstage_cap_width`` left ``lo_p2_tt`` at -8.66 dBm against -10, and ``bias_diode_fingers``
   left ``phase_noise`` at -82.62 dBc/Hz against -80. They are now aimed at ``lo_p2``, where the patched copy reads
   -10.91 dBm at slow_cold, and at ``phase_noise_margin``, where it reads -82.61 dBc/Hz against
   -83 (faults stage of the CI run of commit 7733566).

Datasheet and README of the first release left on main (documents)
   The split varactor, the tail filter, the 25.65 pH tank and the 235 fF C2 landed without the
   datasheet and the README, which still gave the CI run of commit 5f145a0 and its circuit: a
   35.5 pH tank half, a 100 fF C2, one varactor a side on 100 ohm feeds, a fold at fast_hot. A
   tank built to that Conditions table would tune about 15% low, as the inverse square root of
   its inductance. Both now give the CI run of commit 0a5e0a6 (the design as submitted), and the
   schematic column, a run of an earlier circuit, is gone. Issue 17 gave figures of its own,
   measured at the datasheet's conditions outside the project's configurations. Where they
   differ, the documents give the project's runs:

   ==========================================  ==================  ==========================
   figure                                      issue 17            project's run
   ==========================================  ==================  ==========================
   fout at Vtune = 0.6 V, tt                   140.44 GHz          140.25 GHz (CI)
   band bottom, tt                             127.11 GHz          126.96 GHz (CI)
   tuning gain at 140 GHz, tt                  25.6 GHz/V, 0.1 V   25.2 GHz/V, 0.05 V either
                                               chord               side (CI, ``model``)
   P2 at Vtune = 0.6 V, tt and slow_cold       -0.09, -2.65 dBm    +0.02, -2.54 dBm (CI)
   P2 across 134 to 146 GHz, slow_cold         -6.56 dBm           -6.47 dBm (CI)
   DC power, tt                                52.9 mW at Vtune 0  50.34 mW at 0.6 V, the
                                                                   only Vtune ``lo`` reads (CI)
   supply pushing, tt                          -6.29 GHz/V         -6.33 GHz/V (``make
                                                                   pushing``)
   fundamental below P2, worst sample, tt      28.0 dB of 12       27.71 dB of 16 (CI)
   start-up, slow_cold, Vtune = 1.2 V          1.24 ns             1.10 ns (CI)
   fout at Vtune = 1.2 V, fast_hot             156.6 GHz           156.33 GHz (CI)
   ==========================================  ==================  ==========================

Slow, hot crossing at 1.575 V left out (crossings, documents)
   The datasheet and ``signoff/pending`` said that one crossing missed, ss at 85 C and 1.425 V,
   because ``make crossings`` runs the slow, hot crossing at that supply end alone. At 1.575 V the
   band top and P2 across the top of the span miss as well (issue 17, from a run outside the
   project's configurations; no run of the project gives a figure for it, so the documents give
   none). The cause is the one of the 1.425 V case. Both ends are written as failing in the
   datasheet's Unmet rows and in the reasons of the crossings' span_high and p2_span.

``vtune``'s DC load not stated (datasheet)
   The pin table said only that ``vtune`` is decoupled by 150 fF, and the phase-noise section
   gave added noise as the only cost of a higher-impedance driver. The four well dividers load
   the pin with about 500 ohm to 0.45 V at 1.5 V, so a 1 kohm driver leaves it at 0.30 V for a
   0 V source and 0.70 V for 1.2 V (from the schematic's resistors). The ``tune`` bench's 100 ohm
   driver puts the pin at 0.075 V plus 0.83 of its source, so on the tt curve of the CI run of
   commit 0a5e0a6 that pin range spans about 132 to 144 GHz, and the band misses the span. The pin table now states the load and that the band figures hold with the 100 ohm
   driver, and the phase-noise section says that a higher-impedance driver narrows the band.

``tune`` stopped at its time-out (CI)
   In a CI run of commit 9a4607d on a clean clone, the ``tune`` bench's one ngspice of seven 4 ns
   transients took 4 to 5 minutes a point while the model bench's eight runs and the mismatch
   samples shared the eight cores. signoff stopped it at its 30-minute time-out after six points
   at each corner, so ``span_low``, ``span_high``, ``p2_span`` and ``k_flatness`` had no value;
   CI had passed on commit 7733566 in 1559 s, so the bench had been near its time-out before.
   The bench now has ``minutes = 60`` in ``signoff/dband_lo.toml``. In the CI run of commit 0a5e0a6
   it took 26 to 28 minutes a corner, and CI 2541 s.

Planted faults
--------------

Each ``[[fault]]`` is a patch that signoff applies to a copy, aimed at a row the design meets:
``doubler_r1_via.patch`` (a via left out of the doubler's layout, caught by LVS),
``interstage_cap_width.patch`` (the interstage caps entered a tenth as wide, caught by ``lo_p2``
at slow_cold) and ``bias_diode_fingers.patch`` (MB drawn and entered with a quarter of its
fingers, caught by ``phase_noise_margin``). The two circuit faults were aimed at ``lo_p2_tt``
and ``phase_noise`` until this design, which moves them less than those rows' limits allow
(Failures and fixes). The third was first a tune feed ten times too long, which made the model
bench refuse its run for frequency drift, so the row failed without a figure.

Measurement and bench faults
----------------------------
Model bench that could read low
   A core npn13G2 that the connection rule missed would have fallen into the bias group, whose
   noise is taken at the base where the transistor shunts it, so the devices term fell with no
   error, and a zero doubler share ended in a ZeroDivisionError (review case U4). Every npn13G2
   of the core and the tail is now named in its group from the netlist the runs include, any
   other transistor there is refused, the pair's and the tail's shares of the emitter noise must
   lie in stated ranges (20 to 85% and 0.01 to 50%), and every failure is a clean error. Unit
   cases read netlists that miss a device (``tests/cases``).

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
