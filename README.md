# D-band LO on IHP SG13G2

A 140 GHz local oscillator for a D-band transceiver on IHP SG13G2. A differential common-collector
Colpitts core on npn13G2 oscillates near 70 GHz, a lumped interstage match drives a common-emitter
push-push pair, and the pair's tied collectors deliver the second harmonic through an output match
into 50 ohms. The core is tuned by an sg13_lv nmos varactor from Vtune = 0 to 1.2 V. One supply of
1.425 to 1.575 V feeds everything, and `en` gates every bias current.

```
                      tank: 2 x 52 pH (ind_q15), centre tap ct
                                  |
 vtune --100 ohm--> colpitts_core (Q1, Q2, varactors, floating C2, base bias)
                         | bases                      | emitters
                         v                            v
                  interstage_match              tail_mirror <-- iref, en
                   (150 fF, 250 pH)
                         |
                         v
                  push_push_doubler --col--> output_match --> rfout (50 ohm)
                   (Q3, Q4, replica)          (35 pH feed, series 150 fF)
```

What sets this design apart is its mode selection. A differential Colpitts pair also has a
common mode at nearly the same frequency, and in that mode the doubler passes the fundamental.
Here the tap capacitor C2 is one floating cap_cmim between the two emitters, so the differential
mode sees 200 fF at each emitter and the common mode sees no tap capacitor and has no loop gain.
The centre tap `ct` of the tank is fed from the base bias through an undecoupled 300 ohm rppd,
which the differential mode never sees and the common mode sees as loss. The `startup` bench
kicks each mode on its own at every corner, and every bench refuses a run whose emitters are not
180 +- 5 degrees apart.

## Results

From the `signoff run signoff/dband_lo.toml` inside `.ci/run`, on the schematic, in a clean clone
of commit f97b56e. Rows marked open stand in `signoff/pending` with their reason.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| output frequency at Vtune = 0.6 V (`lo_fout_tt`, `lo_fout`) | 110 to 170 GHz | 136.59 | 131.28 | 143.23 | met |
| second harmonic at Vtune = 0.6 V (`lo_p2_tt`, `lo_p2`) | at least -10 dBm | -1.53 | -4.03 | 0.11 | met |
| DC power, oscillating (`dc_power`) | at most 60 mW | 47.35 | | | met |
| lowest output frequency over Vtune (`span_low`) | at most 134 GHz | 132.38 | 128.64 | 136.62 | open |
| highest output frequency over Vtune (`span_high`) | at least 146 GHz | 148.37 | 142.98 | 155.07 | open |
| lowest second harmonic across 134 to 146 GHz (`p2_span`) | at least -10 dBm | -6.58 | -13.52 | -1.01 | open |
| fundamental below H2 at 140 GHz, 16 mismatch samples (`fund_rejection`) | at least 15 dB | 27.3 worst of 15 | | | open, sample 3 refused at 185.2 degrees |
| enable to 90% amplitude (`startup_time`) | at most 2 ns | | 1.34 | | met |
| start-up with common-mode and differential kicks (`startup_modes`) | at most 2 ns | 0.92 | 1.34 | 0.81 | met |
| base noise from .noise against the 10.5 uA start-up kick (`startup_kick_size`) | at least 10.5 uA | 11.05 | 10.70 | 11.26 | met |
| peak collector-emitter voltage of any npn13G2 (`vce_peak`) | at most 1.6 V | 1.50 | 1.43 | 1.58 | met |
| peak varactor oxide voltage (`varactor_oxide`) | at most 1.5 V | 1.53 | 1.58 | 1.43 | open |
| varactor C(V) midpoint (`cv_midpoint`, `cv_midpoint_range`) | 0.4 to 0.8 V at tt | 0.71 | 0.73 | 0.67 | met |
| phase noise at 1 MHz from 140 GHz, model agreement | -80 dBc/Hz, 2% | | | | open, no model yet |
| stretch span 128 to 152 GHz | | 132.38 to 148.37 | | | missed (stretch) |

The `vce_peak` row is held at fast_hot only, the start-up row at slow_cold only and the mismatch
row at tt only, as the specification asks. The other corners' figures come from the same run.
![Tuning at three corners](doc/plots/tuning.png)

The plot is drawn by `doc/plots/tuning.py` (matplotlib) from the `tune` logs of the same run. The
curve is steep between 0.6 and 1.0 V and flat at both ends, and the band moves by about 4%
between slow_cold and fast_hot, which is why the span rows miss at the extreme corners.

Doubler drive and core swing at Vtune = 0.6 V (tt) are 0.253 V at each doubler base, 0.283 V at
each base and 0.103 V at each emitter.

Benchmark: one `lo` transient (4 ns, 0.2 ps steps) takes 11.9 s on one thread at tt
(`ngspice -b` of the deck that `make lo` writes, timed with `/usr/bin/time`; budget 90 s). The
whole of `.ci/run`, in a clean clone of commit f97b56e with an empty HOME on an 8-core machine,
took 182 s, of which `signoff run` took 170 s.

## Use

The project needs the sign-off command `signoff` (installed on the machine image, with ngspice,
xschem and the IHP SG13G2 kit under `$PDK_ROOT`). Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, and that is where this first cut stands.

Two commands do all the set-up on a fresh machine:

```
make lo        # installs, builds the netlists, runs the whole LO at tt: fout, p2 and DC power
.ci/run        # installs, runs pytest, then signoff run on each configuration in signoff/
```

The test command that `.ci/run` runs is `make test`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem schematics of the five leaf cells, typed out by `cells/schematics.py` |
| `spice/` | the top level `dband_lo` and the inductor model `ind_q15`, hand-written |
| `benches/` | ngspice decks: `lo`, `tune`, `startup`, `vce`, `cv` |
| `python/dband_lo/` | measurement code (`measure.py`), bench post-processing (`post.py`), the 140 GHz search of `reject` |
| `tests/` | pytest cases; `tests/cases/` holds the damaged waveform files they read |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | design review and design notes |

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
| `colpitts_core` | Q1, Q2 (Nx = 8), nmos varactors with 400 fF DC blocks, floating C2 of 100 fF, 250 ohm tune feeds, diode-stack base bias, 300 ohm `ct` feed |
| `tail_mirror` | degenerated npn13G2 mirror from `iref`, four Nx = 7 devices per side, enable switch |
| `interstage_match` | per side 150 fF series cap_cmim and a 250 pH shunt `ind_q15` to the doubler bias |
| `push_push_doubler` | Q3, Q4 (Nx = 6) with tied collectors, two Nx = 10 replica diodes, bias switch |
| `output_match` | 35 pH collector feed, 29 ohm drop with an enabled standing current, 150 fF series cap |

Every inductor is the lumped `ind_q15` model, a series inductance and resistance with Q = 15 at
its block's frequency (70 GHz in the tank and interstage, 140 GHz at the output). Wire loads are
estimated capacitors in each schematic (`cparasitic`). The choices behind each size are in the
schematics beside the devices, and the failures met on the way are in `doc/design_notes.rst`.
