# D-band LO on IHP SG13G2

A 140 GHz local oscillator for a D-band transceiver on IHP SG13G2. A differential common-collector
Colpitts core on npn13G2 oscillates near 70 GHz, a lumped interstage match drives a common-emitter
push-push pair, and the pair's tied collectors deliver the second harmonic through an output match
into 50 ohms. The core is tuned from Vtune = 0 to 1.2 V by sg13_lv pmos accumulation varactors in
two sections a side, whose wells sit on resistive dividers from `vtune` so that their C(V) edges
fall at different Vtune. Each emitter reaches the tail through a 200 pH filter that keeps the
tail's noise off the core. One
supply of 1.425 to 1.575 V feeds everything, and `en` gates every bias current. The core and the
doubler are drawn in Magic, and every row of the specification runs on their extracted netlists.

```
                      tank: 2 x 25.65 pH (ind_q15), centre tap ct
                                  |
 vtune --100 ohm--> colpitts_core (Q1[8], Q2[8], two pmos varactor sections a side on
        en -------> |  (drawn)     dividers from vtune, floating C2 235 fF, gated base bias)
                    |                   | bases                 | emitters
                    |                   v                       v
                    |            interstage_match          tail_filter
                    |             (150 fF, 250 pH)          (2 x 200 pH, ind_q15)
                    |                   |                       |
                    |                   |                  tail_mirror <-- iref, en
                    |                   v                  (112 fF at each tail node)
                    +-----------> push_push_doubler --col--> output_match --> rfout (50 ohm)
                                  (Q3[6], Q4[6], drawn)       (31 pH feed, 34 ohm drop,
                                                               series 150 fF)
```

What sets this design apart is its mode selection. A differential Colpitts pair also has a
common mode at nearly the same frequency, and in that mode the doubler passes the fundamental.
Here the tap capacitor C2 is one floating cap_cmim of 235 fF between the two emitters, so the
differential mode sees 470 fF at each emitter and the common mode sees no tap capacitor and has no
loop gain.
The `modes` bench kicks each mode on its own at every corner, and every bench refuses a run whose
emitters are not 180 +- 5 degrees apart.

## Results

The figures below are from `.ci/run` of commit 0a5e0a6 on a clean clone, where every whole-LO row
runs with `colpitts_core` and `push_push_doubler` simulated from their extracted layouts and the
other three cells from their schematics, and the model takes its inputs from those cells (CI wall
time 2541 s on 8 cores). Figures are the worst over the row's corners. The last line of
`signoff run signoff/dband_lo.toml` is SIGNOFF OPEN: every binding row of the specification is
met at its corners, and our own rows `k_flatness` and `ct_quiet` and two stretch rows are open in
`signoff/pending`, with the slow, hot crossing of the corner ranges, which misses at both supply
ends. The datasheet (`doc/datasheet.rst`) gathers the figures with their conditions and plots.

| row | limit | extracted |
|---|---|---|
| `lo_fout_tt`, fout at Vtune = 0.6 V | 110 to 170 GHz | 140.25 GHz |
| `lo_fout`, three corners | 110 to 170 GHz | 134.46 (slow_cold) to 147.18 GHz (fast_hot) |
| `lo_p2_tt`, P2 at Vtune = 0.6 V | at least -10 dBm | +0.02 dBm |
| `lo_p2`, three corners | at least -10 dBm | -2.54 dBm (slow_cold) |
| `span_low` | at most 134 GHz | 133.05 GHz (fast_hot) |
| `span_high` | at least 146 GHz | 146.88 GHz (slow_cold) |
| `p2_span`, 134 to 146 GHz | at least -10 dBm | -6.47 dBm (slow_cold) |
| `fund_rejection`, 16 mismatch samples at tt | at least 15 dB | 27.71 dB (sample 12) |
| `startup_time`, slow_cold, worse tuning end | at most 2 ns | 1.10 ns |
| `startup_modes`, kicks at three corners | at most 2 ns | 1.12 ns (slow_cold) |
| `vce_peak`, fast_hot | at most 1.6 V | 1.5765 V |
| `varactor_oxide` | at most 1.5 V | 1.405 V (slow_cold) |
| `mos_oxide` | at most 1.65 V | 1.613 V (fast_hot) |
| `tail_headroom` | at least 0.25 V | 0.265 V (fast_hot) |
| `dc_power`, tt | at most 60 mW | 50.34 mW |
| `phase_noise`, 1 MHz from 140 GHz, model | at most -80 dBc/Hz | -83.87 dBc/Hz |
| `phase_noise_margin` | at most -83 dBc/Hz | -83.87 dBc/Hz |
| `model_agreement`, five Vtune points at tt | at most 2% | 0.98% (Vtune = 0) |
| `cv_midpoint`, tt | 0.4 to 0.8 V | 0.450 V |
| `cv_monotonic` | monotonic at every corner | monotonic at all three |
| `startup_kick_size` | at least 10.5 uA | 11.76 uA (fast_hot) |
| `k_flatness` | at most 1.1 | 1.28 (fast_hot), open |
| `ct_quiet` | at most 90 ohm | 117.6 ohm, open |
| stretch: span at tt | 128 to 152 GHz | 126.96 to 151.29 GHz (top missed) |
| stretch: phase noise | at most -86 dBc/Hz | -83.87 dBc/Hz, missed |

The phase-noise terms: devices -89.71, tank -93.21, FM from `ct` -89.40 (117.6 ohm of noise at
1 MHz), FM from the four tuning-well feeds -90.18 and from the 100 ohm driver -93.51 dBc/Hz, at a
local K of 25.2 GHz/V (design notes, Phase noise). The model's amplitude part predicts the base
swing within 10.8% and P2 within 1.1 dB at the five Vtune points, and its leakage part puts the
15 dB rejection limit at a 21% common-mode share of the doubler's drive. `make lo` runs one
whole-LO transient at tt.

![Tuning](doc/plots/tuning.png)

The plots are drawn by `make plots` (`doc/plots/tuning.py` and `doc/plots/waves.py`, with
matplotlib, the `plot` extra of `pyproject.toml`) from the `tune`, `lo` and `startup` runs of
that CI run.

## Use

The project needs the sign-off command `signoff` (installed on the machine image, with ngspice,
xschem, Magic, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`). Only a last line of
SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make lo        # installs, builds the netlists and layouts, runs the whole LO at tt: fout, p2 and DC power
.ci/run        # installs, runs pytest, then signoff run on each configuration in signoff/
```

The test command that `.ci/run` runs is `make test`. Two longer sweeps stay outside CI and their
results are in the design notes: `make crossings` (four corner crossings, the slow, hot one at
1.425 V only) and `make mismatch` (the 16 mismatch samples at slow_cold and fast_hot), and one
short one for the datasheet, `make pushing` (`lo` at tt with vcc at 1.425 and 1.575 V). `make plots` draws the datasheet's curves from the
last `make test`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem schematics of the five leaf cells, drawn by hand |
| `layout/` | Magic scripts of the drawn core and doubler, and the KLayout scripts that write their kit PCells |
| `spice/` | the top level `dband_lo` and the inductor model `ind_q15`, hand-written |
| `benches/` | ngspice decks: `lo`, `tune`, `startup`, `modes`, `vce`, `kick`, `cv`, `core`, `doubler` |
| `python/dband_lo/` | measurement code, bench post-processing, the 140 GHz search of `reject`, and the model (tuning, amplitude, fundamental leakage, phase noise, doubler drive) with its bench |
| `tests/` | pytest cases; `tests/cases/` holds the inputs they read, `tests/faults/` the planted faults |
| `signoff/` | configurations, the locked limits, the list of open items, and in `sweeps/` the crossings and the supply pushing |
| `doc/` | datasheet, design review, design notes and plots |

## Ports

| port | direction | use |
|---|---|---|
| vcc, vss | supply | 1.425 to 1.575 V |
| vtune | input | 0 to 1.2 V from a 100 ohm driver (a datasheet condition). The pin is a DC load of about 500 ohm to 0.3 vcc (0.45 V at 1.5 V), the wells' dividers; a driver of higher DC impedance narrows the band, and a 1 kohm driver misses the span |
| en | input | static CMOS enable, high to run |
| iref | input | 0.5 mA reference current |
| rfout | output | second harmonic into 50 ohms |

## Leaf cells

| cell | contents |
|---|---|
| `colpitts_core` (drawn) | Q1, Q2 as eight Nx = 1 devices each, interleaved; per side two pmos varactor sections of 1 um by 1 um fingers, 14 on `tune_hi` and 18 on `tune_lo`, each well fed by a divider from `vtune` (333 ohm, and 3 kohm to vcc, for the high section; 429 ohm, and 1 kohm to vss, for the low), sources and drains on `tune_lo`, and a cap_cmim DC block of 25 um^2 per finger to the emitter; floating C2 of 235 fF; 150 fF at `vtune`; base bias of a 2880 um pmos diode (144 fingers) over sixteen npn diodes, fed through an 80 um / 0.52 um `en` switch, with an nmos that holds `ct` and the bases at vss while disabled; small RC at `ct` |
| `tail_mirror` | npn13G2 mirror from `iref`, reference at the units' density, eight Nx = 4 units per side, 38 mV degeneration, a 112 fF cap_cmim at each tail node for the tail filter, enable switch |
| `interstage_match` | per side 150 fF series cap_cmim and a 250 pH shunt `ind_q15` to the doubler bias |
| `push_push_doubler` (drawn) | Q3, Q4 as six Nx = 1 devices each with tied collectors, four Nx = 1 replica diodes, bias switch |
| `output_match` | 31 pH collector feed, 34 ohm drop with an enabled standing current, 150 fF series cap |

The top level (`spice/dband_lo.spice`) places the tank, two 25.65 pH halves, and the tail filter,
a 200 pH `ind_q15` from each emitter to its tail. Every inductor is the lumped `ind_q15` model, a series inductance and resistance with Q = 15 at
its block's frequency. The schematics of the cells that are not drawn carry estimated wire loads
(`cparasitic`). The choices behind each size are in the schematics beside the devices, and the
failures met on the way are in `doc/design_notes.rst`.

The specification asks for a measurement of our own of the LU.b tie rule and the wide-metal
spacing rules. Both are in the kit's DRC deck that `signoff run` applies to each drawn cell, so we
write no second check of them (design review).

![Core schematic](doc/plots/colpitts_core_schematic.png)

![Core layout](doc/plots/colpitts_core_layout.png) ![Doubler layout](doc/plots/push_push_doubler_layout.png)

The pictures are made by `doc/plots/colpitts_core_schematic.sh`, `doc/plots/colpitts_core_layout.py`
and `doc/plots/push_push_doubler_layout.py`, from the committed sources.
