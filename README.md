# D-band LO on IHP SG13G2

A 140 GHz local oscillator for a D-band transceiver on IHP SG13G2. A differential common-collector
Colpitts core on npn13G2 oscillates near 70 GHz, a lumped interstage match drives a common-emitter
push-push pair, and the pair's tied collectors deliver the second harmonic through an output match
into 50 ohms. The core is tuned by sg13_lv pmos accumulation varactors from Vtune = 0 to 1.2 V. One
supply of 1.425 to 1.575 V feeds everything, and `en` gates every bias current. The core and the
doubler are drawn in Magic, and every row of the specification runs on their extracted netlists.

```
                      tank: 2 x 36 pH (ind_q15), centre tap ct
                                  |
 vtune --100 ohm--> colpitts_core (Q1[8], Q2[8], pmos varactors, floating C2, gated base bias)
        en -------> |  (drawn)          | bases                 | emitters
                    |                   v                       v
                    |            interstage_match          tail_mirror <-- iref, en
                    |             (150 fF, 250 pH)
                    |                   |
                    +-----------> push_push_doubler --col--> output_match --> rfout (50 ohm)
                                  (Q3[6], Q4[6], drawn)       (35 pH feed, series 150 fF)
```

What sets this design apart is its mode selection. A differential Colpitts pair also has a
common mode at nearly the same frequency, and in that mode the doubler passes the fundamental.
Here the tap capacitor C2 is one floating cap_cmim between the two emitters, so the differential
mode sees 200 fF at each emitter and the common mode sees no tap capacitor and has no loop gain.
The `modes` bench kicks each mode on its own at every corner, and every bench refuses a run whose
emitters are not 180 +- 5 degrees apart.

## Results

@RESULTS@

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
results are in the design notes: `make crossings` (the corner crossings) and `make mismatch` (the
16 mismatch samples at slow_cold and fast_hot).

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem schematics of the five leaf cells, drawn by hand |
| `layout/` | Magic scripts of the drawn core and doubler, and the KLayout scripts that write their kit PCells |
| `spice/` | the top level `dband_lo` and the inductor model `ind_q15`, hand-written |
| `benches/` | ngspice decks: `lo`, `tune`, `startup`, `modes`, `vce`, `kick`, `cv`, `core`, `doubler` |
| `python/dband_lo/` | measurement code, bench post-processing, the 140 GHz search of `reject`, and the phase-noise model with its bench |
| `tests/` | pytest cases; `tests/cases/` holds the inputs they read, `tests/faults/` the planted faults |
| `signoff/` | configurations, the locked limits, the list of open items, and in `sweeps/` the crossings |
| `doc/` | design review, design notes and plots |

## Ports

| port | direction | use |
|---|---|---|
| vcc, vss | supply | 1.425 to 1.575 V |
| vtune | input | 0 to 1.2 V from a 100 ohm driver (a datasheet condition) |
| en | input | static CMOS enable, high to run |
| iref | input | 0.5 mA reference current |
| rfout | output | second harmonic into 50 ohms |

## Leaf cells

| cell | contents |
|---|---|
| `colpitts_core` (drawn) | Q1, Q2 as eight Nx = 1 devices each, interleaved; 16 um / 1 um pmos varactors with 600 fF DC blocks; floating C2 of 100 fF; 100 ohm tune feeds; base bias of a 2880 um pmos diode over sixteen npn diodes, fed through an `en` switch, with an nmos that holds `ct` and the bases at vss while disabled; small RC at `ct` |
| `tail_mirror` | npn13G2 mirror from `iref`, reference at the units' density, eight Nx = 4 units per side, 38 mV degeneration, enable switch |
| `interstage_match` | per side 150 fF series cap_cmim and a 250 pH shunt `ind_q15` to the doubler bias |
| `push_push_doubler` (drawn) | Q3, Q4 as six Nx = 1 devices each with tied collectors, four Nx = 1 replica diodes, bias switch |
| `output_match` | 35 pH collector feed, 32 ohm drop with an enabled standing current, 150 fF series cap |

Every inductor is the lumped `ind_q15` model, a series inductance and resistance with Q = 15 at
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
