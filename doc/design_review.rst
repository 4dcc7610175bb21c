Design review
=============

The plan was reviewed three times by reading and hand calculation: before any circuit work
(R1 to R10), against the specification (S1 to S4), and after the first circuit against its
budgets (T1 to T5, with short runs at tt). Each row names the failing case, its severity, the
fix or the reason for none, the run or test that covers it, and how it stands. Figures are from
``signoff run signoff/dband_lo.toml`` in CI, with the core and the doubler simulated from their
extracted layouts, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 22 24 29 12

   * - id
     - severity
     - failing case
     - fix
     - covered by, and result
     - status
   * - R1
     - serious
     - Two single-ended halves let the common mode oscillate, so the doubler passes the
       fundamental.
     - C2 is one floating cap_cmim between the emitters; a small series RC at ``ct`` adds
       common-mode loss without adding low-frequency resistance.
     - ``modes``: common-mode and differential kicks ten times the noise, both tuning ends, all
       three corners; every case must settle at 180 +- 5 degrees (row ``startup_modes``).
     - closed
   * - R2
     - serious
     - The phase-noise budget left out 4kT(rb + re) gm^2.
     - The model takes the noise current of every source at the emitter from .noise.
     - ``model`` prints the devices term and each group's share at each emitter.
     - closed
   * - R3
     - serious
     - FM noise at the average slope, vtune source ignored.
     - K at the 140 GHz point, 100 ohm tune feeds, the 100 ohm driver as a datasheet condition.
     - ``model`` FM terms; ``tests/test_model.py`` takes the local slope of a tanh curve;
       ``tune`` prints ``k_140_ghz_per_v`` and its ratio to the span average.
     - closed
   * - R4
     - serious
     - The core transistors saturate at the current peak.
     - The base is held by a diode stack about 0.2 to 0.3 V below vcc.
     - ``vce`` prints the core's least collector-emitter voltage once oscillating (0.80 V at
       slow_cold). The peak collector current against the model card's range is not printed.
     - VCE closed, peak current not checked
   * - R5
     - serious
     - C(V) midpoint off-centre and the gate oxide overstressed.
     - pmos accumulation varactor with its n-well on the tune node, so the oxide sees the base
       minus the tune node.
     - ``cv`` rows and ``varactor_oxide``. The midpoint sits at the low edge of the window at tt,
       and the curve folds above 1.1 V at fast_hot (row ``cv_monotonic`` pending).
     - oxide closed, monotonic open
   * - R6
     - serious
     - The doubler collector passes 1.6 V during turn-on.
     - A standing current through the collector drop, on with ``en``; the drop is 32 ohm.
     - ``vce`` at fast_hot from the ``en`` edge and a vcc ramp, both tuning ends (``vce_peak``).
     - closed
   * - R7
     - serious
     - Model frequency from small-signal capacitances.
     - Cb is the small-signal base capacitance of an AC run over Vtune plus the large-signal
       charge that the transient at 140 GHz adds (7.5 fF at tt).
     - ``model_agreement``: 0.60% worst of five Vtune points at tt (CI run of commit 5f145a0;
       small-signal Cb alone read about 3% high).
     - closed
   * - R8
     - moderate
     - Runs too short for the tune node to settle.
     - Every measurement fails on more than 0.1% of drift. The DC blocks, the vtune cap and the
       feeds were resized when slow_cold runs drifted 0.2 to 0.45% (design notes).
     - Drift check in every ``lo``, ``tune``, ``reject`` and ``model`` run.
     - closed
   * - R9
     - moderate
     - An odd FFT window splits the fundamental.
     - Windows of whole fundamental periods.
     - ``tests/test_measure.py::test_rejection_over_even_and_odd_windows``.
     - closed
   * - R10
     - moderate
     - Core swing too small to drive the doubler.
     - The doubler is driven from the bases; C2 of 200 fF per emitter raises the base swing.
     - ``lo`` and ``tune`` print the base and doubler-base swings at every point.
     - closed
   * - S1
     - serious
     - Noise at ``ct`` tunes both varactors with the full K.
     - ``ct`` is the top of the bias stack itself; the model adds its noise at the local K.
     - ``model`` prints ``ct_noise_ohm`` and its FM term. It is 200 to 300 ohm, not the 50 ohm
       of T2 (design notes, base bias).
     - model closed, 50 ohm missed
   * - S2
     - serious
     - The varactor oxide passes 1.5 V at high supply.
     - The base does not track vcc; the stack is gated by ``en``, which removes the tune-node
       kick at enable.
     - Row ``varactor_oxide`` at every corner, enabled and disabled.
     - closed
   * - S3
     - serious
     - A tank-loading limit and 0.3 V of drive cannot both hold.
     - The limit was dropped; the core pays for the drive.
     - ``model`` prints the doubler's load at each base (480 ohm) and the drive it takes,
       0.20 mW at 140 GHz, against 238 ohm of tank loss at each base.
     - closed
   * - S4
     - serious
     - A start-up into the common mode passes unseen.
     - Every bench fails unless the emitters settle 180 +- 5 degrees apart.
     - ``startup``, ``modes``, ``lo``, ``tune``, ``reject``.
     - closed
   * - T1
     - serious
     - The phase-noise lines were not derived, and the core's own line is near -81 dBc/Hz.
     - The model uses the full equation with every source at the emitter; the varactor is a
       high-Q pmos; C2 is 200 fF per emitter.
     - Row ``phase_noise`` from ``model``: first cut -73.3 dBc/Hz, drawn design -80.18 (met by
       0.18 dB; CI run of commit 5f145a0, design notes). The plan's aim of -82 is missed.
     - row met, aim missed
   * - T2
     - serious
     - Steep K at 140 GHz and a noisy ``ct``.
     - pmos varactor, 140 GHz placed on its gentler part; ``ct`` on the stack itself.
     - ``tune`` prints K at 140 GHz against the average (1.77 at tt in CI, the plan asked for 1.1); ``model``
       prints the ``ct`` noise. Both targets of the plan are missed, and the row they serve is met.
     - row met, targets missed
   * - T3
     - serious
     - Output-power spread larger than the hold-back.
     - Flatter base swing over tuning (pmos varactor, C2 200 fF); power budgeted at the band
       edges.
     - ``tune`` prints P2 at 134 and 146 GHz; row ``p2_span`` at every corner.
     - closed
   * - T4
     - serious
     - The tail loses current at the HBT corner.
     - Measured: the first cut's tail held within 3.6%; the DC power fell with the doubler's
       drive. The reference now runs at the units' density with 38 mV of degeneration. A beta
       helper does not fit the 1.425 V supply (design notes).
     - ``lo`` prints the tail's trough, 0.34 V at slow_cold; spread by cause in the notes.
     - closed, no beta helper
   * - T5
     - serious
     - Oxide, base level and tail headroom are one budget.
     - pmos varactor (oxide sees base minus tune node), gated stack, base tracking Vbe.
     - ``varactor_oxide`` at every corner (1.478 V at slow_cold) and ``tail_vce_min_v`` in ``lo``
       (0.34 V at slow_cold). The plan's flat base and its 1.45 V budget for base DC plus swing are
       not kept (base peak 1.57 V at slow_cold), because the oxide no longer sees the base alone
       (design notes, base bias).
     - row met, budget not kept

The specification also asks for a measurement of our own of the latch-up tie rule (LU.b) and of
the wide-metal spacing rules. Both are in the kit's DRC deck that ``signoff run`` applies to each
drawn cell, with the recommended rules on, and the project writes no second check of a rule that
the sign-off checks. There is therefore no such script, and it is not listed as open.
