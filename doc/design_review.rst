Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit work. The first
review gave findings R1 to R10. A second review of the plan and the specification gave cases S1
to S4. Each row names the failing case, its severity, the fix and the run or test that covers it.
Figures are from ``signoff run signoff/dband_lo.toml`` on the schematic unless a row says
otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 22 22 28 14

   * - id
     - severity
     - failing case
     - fix
     - covered by, and result
     - status
   * - R1
     - serious
     - Two single-ended halves let the common mode oscillate at the same frequency, so the
       doubler passes the fundamental.
     - C2 is one floating 100 fF cap_cmim between the emitters, and ``ct`` is fed through an
       undecoupled 300 ohm rppd.
     - ``startup`` runs noise-only, common-mode and differential kicks at Vtune 0 and 1.2 V at
       tt, slow_cold and fast_hot. The noise is no larger than the .noise figure of the
       ``kick`` bench (row ``startup_kick_size``), and the mode kicks are ten times it. Every
       case must settle at 180 +- 5 degrees between the emitters or the bench fails. All 18
       cases settled between 179.86 and 180.14 degrees, the slowest in 1.34 ns (slow_cold,
       row ``startup_modes``).
     - closed on the schematic
   * - R2
     - serious
     - The shot-noise line left out 4kT(rb + re) gm^2.
     - Noise current from .noise, Nx = 8 core devices.
     - ``model`` noise terms.
     - pending (model)
   * - R3
     - serious
     - FM noise taken at the average tuning slope, with the vtune source ignored.
     - K at the 140 GHz point, 250 ohm tune feeds, 100 ohm vtune driver in every bench.
     - ``model`` FM terms and a pytest on the local slope.
     - pending (model)
   * - R4
     - serious
     - The core transistors saturate at the current peak with the base at vcc.
     - The base is held near 1.16 V (tt) by a pmos and npn diode stack.
     - ``vce`` prints ``vce_core_min_v``, the least collector-emitter voltage of Q1 and Q2 once
       oscillating: 0.99 V at tt, 1.11 V at fast_hot, 0.90 V at slow_cold. The peak collector
       current against the model card's range is not printed yet.
     - closed for VCE, peak current open
   * - R5
     - serious
     - C(V) midpoint near 0.9 V and 1.7 V across the gate oxide.
     - nmos inversion varactor, gate on the base, base DC lowered.
     - ``cv`` prints the midpoint, 0.71 V at tt and 0.67 to 0.73 V over corners, monotonic.
       ``vce`` prints the peak oxide voltage, 1.53 V at tt and 1.58 V at slow_cold, over the
       1.5 V rating during build-up. Row ``varactor_oxide`` is pending.
     - C(V) closed, oxide open
   * - R6
     - serious
     - The doubler collector passes 1.6 V during turn-on.
     - A standing current through the collector drop resistor, switched by ``en``.
     - ``vce`` at fast_hot from the ``en`` edge and from a 100 ps vcc ramp (iref ramping with
       it), both tuning ends, 0.2 ps steps: 1.577 V, against the 1.6 V limit.
     - closed on the schematic
   * - R7
     - serious
     - Model frequency from small-signal capacitances is 5 to 6% off.
     - Large-signal Cpi and varactor capacitance from the core transient.
     - ``model`` agreement at five Vtune points.
     - pending (model)
   * - R8
     - moderate
     - Runs too short for the tune node to settle.
     - 100 ohm vtune driver. The measurement fails a run whose frequency moves more than 0.1%
       between the halves of its window. Runs are 4 ns, measured from 3 ns.
     - The drift check runs in every ``lo``, ``tune`` and ``reject`` run. It caught a 0.14% drift
       at slow_cold, Vtune = 0.8 V, which came from the base-bias node and not from
       self-heating (a run with ``selft=0`` drifted the same). An 8 ns run showed the settled
       frequency 0.2% above the 3 to 4 ns reading at the old bias. The bias feed was halved and
       the drift fell to 0.03% in a 5 ns scratch run. A one-off ``lo`` deck run to 6 ns at tt,
       measured from 5 ns, read 136.523 GHz against 136.588 GHz from the 4 ns bench (0.05%).
       The two-length comparison is not part of CI.
     - closed
   * - R9
     - moderate
     - An odd number of output periods splits the fundamental between FFT bins.
     - Windows of whole fundamental periods.
     - ``tests/test_measure.py::test_rejection_over_even_and_odd_windows`` with a 140 GHz tone and
       a 70 GHz tone 15 dB lower over 40 and 41 output periods, 15.0 +- 0.1 dB both times.
     - closed
   * - R10
     - moderate
     - Core swing too small to drive the doubler.
     - Four tail units per side, and the doubler driven from the bases through 150 fF with a
       250 pH shunt.
     - ``lo`` prints the base, emitter and doubler-base amplitudes: 0.283, 0.103 and 0.253 V at
       tt, 0.237, 0.092 and 0.214 V at slow_cold. The drive is below the 0.3 V target, and the
       output still meets ``lo_p2`` (-1.5 dBm at tt, -4.0 dBm at slow_cold).
     - closed for the rows, drive below target

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 22 22 28 14

   * - id
     - severity
     - failing case
     - fix
     - covered by, and result
     - status
   * - S1
     - serious
     - The phase-noise budget leaves out FM noise from the base bias. The varactor sits between
       the base and the tune node, so noise at ``ct`` tunes both varactors with the full K, and
       500 ohm there gives about -82 dBc/Hz alone.
     - The model must add the noise voltage at ``ct``, from .noise of the whole base-bias network,
       to its FM terms at the local K, with its own budget line and a largest low-frequency
       source resistance. The bias now presents about 1.3 kohm in parallel with the diode stack,
       then 300 ohm to ``ct``.
     - ``model``, not built yet.
     - pending (model)
   * - S2
     - serious
     - The varactor oxide passes 1.5 V at high supply, and no bench read it.
     - The base is held by a diode stack, not a fixed drop from vcc. ``vce`` reads every
       varactor's gate-to-channel and gate-to-bulk voltage, enabled and disabled, both tuning
       ends, and row ``varactor_oxide`` holds it to 1.5 V at every corner.
     - ``vce``: 1.43 V at fast_hot, 1.53 V at tt and 1.58 V at slow_cold. The stack's drop rises
       when cold, and the peak comes during build-up.
     - open, listed
   * - S3
     - serious
     - A 30% tank-loading limit and 0.3 V of doubler drive cannot both be met.
     - The loading limit was dropped. The core now has four tail units per side and drives the
       doubler from the bases, so the drive comes from the tank's full swing.
     - ``lo`` prints the drive (0.253 V at tt). The drive's power is not yet a budget line of the
       model.
     - circuit fixed, budget line pending (model)
   * - S4
     - serious
     - A start-up into the common mode passes, since nothing reads the emitter phase.
     - Every bench's measurement fails unless the settled emitter phase is within 180 +- 5
       degrees. The common-mode and differential kicks run at all three corners and both tuning
       ends (row ``startup_modes``).
     - ``startup``: all 18 cases settled in the differential mode. ``reject``: mismatch sample 3
       settled at 185.2 degrees and was refused, so ``fund_rejection`` is pending.
     - fixed
