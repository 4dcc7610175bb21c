Design notes
============

These notes keep each failure we met while building the first cut, with its cause and the fix.
Figures come from ngspice on the schematic. Where a figure came from a scratch run of one block
or of a variant that was not kept, the note says so, because such runs are not in the repository
and cannot be repeated from it.

Varactor choice
---------------

C1 is an ``sg13_lv_nmos`` inversion varactor (W = 20 um, L = 0.3 um, 20 fingers) with its gate on
the base and its source and drain tied together on the tune node. Its bulk is the substrate. It
sits in series with a 16.3 um square cap_cmim DC block of about 400 fF, more than four times the
varactor's largest capacitance. We chose it for three reasons:

* The base sits near 1.16 V at typical, so Vgs runs from about 1.16 V at Vtune = 0 down to about
  0 V at Vtune = 1.2 V. The inversion edge falls inside that range and the curve is monotonic.
* The C(V) midpoint is 0.716 V at typical with a ratio of 3.01
  (``signoff sim signoff/dband_lo.toml cv --corner tt``), inside the 0.4 to 0.8 V window.
* A pmos accumulation varactor was tried first in a scratch run of the core alone. Its midpoint
  came out near 0.3 V, too close to the bottom of the tuning range.

The oxide still sees the whole base peak at Vtune = 0, which is the open item below.

Failures and fixes
------------------

Varactor midpoint too low (core, scratch run)
   A pmos accumulation varactor gave a C(V) midpoint near 0.3 V. Replaced by the nmos inversion
   varactor above.

Bias diode lifted by body effect (core, scratch run)
   The base-bias stack first used an nmos diode over the npn diode. Its source sat 0.7 V above the
   substrate and its threshold rose, which pushed the base up. The nmos was replaced by a pmos
   diode in its own n-well with the well on its source.

No start-up at Vtune = 1.2 V (core, scratch run)
   With C2 between 400 and 600 fF per emitter the loop gain at the low-capacitance end of the
   varactor fell below one. C2 is now 200 fF per emitter, made as one floating 100 fF cap_cmim
   between the emitters.

Squegging with a high centre-tap resistor (core, scratch run)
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

Varactor oxide above 1.5 V at start-up (open)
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

Timestep failure in the vcc ramp at slow_cold
   After the reference was made to ramp with vcc (below), the ramp case at Vtune = 0 still
   stopped with "Timestep too small" at 1.785 ns on a tail transistor. A 1 Tohm shunt on every
   node (``rshunt=1e12`` in the spice options) let it finish. So did a 0.25 ps step limit, and
   ``maxord=2`` did not. We kept the shunt because it serves every bench and draws nothing that
   the circuit could notice.

Emitter phase off 180 degrees under mismatch (open)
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

Measurement and bench faults
----------------------------

Start-up cases read off the wrong copy
   The start-up deck runs three copies of the LO (``xlo``, ``xlo_cm``, ``xlo_dm``), but the
   post-processing read ``xlo`` columns for every case, so the common-mode and differential cases
   failed with a missing column. Each case is now read off the copy whose kick it names, and the
   emitter phase of each case is printed.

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
