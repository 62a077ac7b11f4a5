# thetamix

thetamix is a 5.4 GHz double-balanced active downconversion mixer for the receive path of a 5 GHz WLAN radio on IHP SG13G2, built from sg13_lv devices at 1.2 V. An LO at 5.1 GHz converts the RF input to a 300 MHz IF, which a differential source-follower buffer drives into 1 kohm differential with 0.3 pF on each side. The circuit ports the low-noise Gilbert mixer of Ho and Saavedra (A 5.4 GHz Fully-Integrated Low-Noise Mixer, Journal of Integrated Circuits and Systems, 2011, Section 3) from 180 nm CMOS at 2 V. Its transconductor keeps the power-constrained simultaneous noise and input match, with a MIM capacitor Cex from gate to source, and its PMOS current-bleeding pair carries two thirds of the transconductor current so that the switch current and the load drop fit a 1.08 V supply. A slow servo holds the load drop, and with it the switch current, to a reference made from the reference current in the load's own rppd strips.

The IP has three views: the schematic (cells/), the drawn core (layout/core.py), which signoff simulates from its extracted netlist, and a Verilog-A model (model/thetamix.va) that is fitted at each corner from block benches on the extracted core. The datasheet is doc/datasheet.md.

```
             vdd ──┬──────────────┬───────────────────────────────┐
                load R_L      bleed M7 M8 (gate vbld)              │
  lo_p lo_n ─C─┬─ quad M3..M6 ─── out_p out_n ─C─ ifbuf ─── if_p if_n ── 1 kohm, 0.3 pF
               │      │ t_p t_n ──┘     │ sense                (followers, mirror tails)
             R to vlo  gm M1 M2 + Cex   └─ servo amp ── vbld
  rf_p rf_n ─C─ Lg ─── gate        source ─ Ls ─ vss
  iref ──── bias: mirrors, M1 gate bias, vlo, reference drop, servo amp, vtail
```

## Results

The core (gm, quad, bleed and load) is drawn by layout/core.py, and signoff simulates it from its extracted netlist (Magic, capacitance only). The bias network, the IF buffer and the lumped Lg and Ls stay schematic, and their blocks carry estimated wire loads in cells/thetamix.spice. Every figure below comes from one run of `signoff run signoff/thetamix.toml` on 2026-12-23 (verdict SIGNOFF PASS). The transistor figures are marked extracted: the drawn core with the schematic of the blocks around it. signoff's own table says "met on the schematic" for these rows, because the blocks around the core have no layout. The model figures come from the Verilog-A model, fitted in the same run at the same corner.

The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, bcs passives), slow_cold (ss, 1.08 V, -20 C, wcs), fast_cold (ff, 1.32 V, -20 C, bcs) and fast_hot (ff, 1.08 V, 85 C, bcs).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Conversion gain | >= 8 dB | 11.21 | 9.19 | 11.50 | 11.62 | 9.63 | extracted | conversion |
| Gain, LO 3 dB below / above nominal | >= 8 dB | 10.68 / 10.30 | 8.52 / 8.55 | 11.36 / 10.41 | 11.03 / 10.69 | 8.92 / 8.77 | extracted | conversion |
| Differential S11 at 5.4 GHz | <= -8 dB | -18.2 | -16.1 | -15.5 | -20.2 | -22.5 | extracted | sparam |
| SSB noise figure, estimate | <= 11 dB | 8.98 | 10.47 | 8.62 | 8.16 | 10.15 | extracted | noise |
| Compression at -20 dBm | <= 1 dB | 0.64 | | | | | extracted | compression |
| Offset sigma, 30 samples | <= 10 mV | 1.87 | | | | | extracted | offset |
| Supply current | <= 11 mA | 9.02 | | | | | extracted | current |
| Supply current, every one of 30 samples (stretch) | <= 11 mA | 8.75 to 9.52 | | | | | extracted | current |
| Servo phase margin | >= 60 deg | 78.8 | 85.1 | 80.5 | 74.4 | 80.5 | extracted | stability |
| Load drop after power-up, worse of LO at rest and running | <= 10 % | 2.42 | 0.70 | 0.79 | 3.85 | 3.55 | extracted | powerup |
| IIP3 | >= -12 dBm | -6.21 | -6.02 | -8.34 | -6.34 | -6.59 | model | model_iip3 |
| Model gain less transistor gain | within 1 dB | +0.01 | -0.06 | -0.06 | -0.14 | +0.08 | model | model_gain |
| IIP3, two tones at -30 dBm | | -8.82 | | -9.11 | | | extracted | `make twotone` |

The stretch noise figure (9 dB at typ) is met at 8.98 dB. The stretch IIP3 (-8 dBm, model) is met at four corners and missed at slow_cold with -8.34 dBm. The model's IIP3 reads higher than the transistors' two-tone by 2.6 dB at typ and 0.8 dB at slow_cold, and its compression at -20 dBm is 0.36 dB at typ against the transistors' 0.64 dB (notes/model.md). The compression bench also prints the least current of each switch pair at the -20 dBm crest, which is 78 uA at typ, 87 uA at slow_hot, 31 uA at slow_cold, 91 uA at fast_cold and 107 uA at fast_hot (extracted, `signoff sim signoff/thetamix.toml compression --corner C`). With the LO running the powerup bench reads vbld at 0.31 V at slow_hot and slow_cold, and the servo's output sink keeps at least 161 mV of VDS less VDSAT at every corner.

`signoff run --release` was run on both configurations on 2026-12-23 with this release, and both end in SIGNOFF PASS: signoff/core.toml in about 20 s (DRC, LVS, extraction, s11 and the crossed-LO fault), and signoff/thetamix.toml in 12.9 minutes on 8 cores (every row at every corner, and both faults caught). The release bars leave nothing open, and the stretch row iip3_stretch, which gates nothing, is printed as missed at slow_cold. The project's own rows in signoff/pending (review-3, review-4 and stretch-iip3) are aims of the design review and a stretch figure, not rows of the specification.

Each bench can be run alone at one corner with `make sim BENCH=NAME CORNER=typ`, which builds the layout and calls `signoff sim signoff/thetamix.toml NAME --corner typ`. The rows that are not met or not built, and every part of the specification not built yet, are listed in signoff/pending, which CI prints. `make crossings` runs the shortest benches at the crossings of the corner ranges (notes/crossings.md), and `make records` runs the one-off mismatch records of the switch-pair current, the offset at two window lengths and the drop error at slow_hot (notes/mismatch-records.md).

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes the RF stage from .noise at 5.4 and 4.8 GHz with the quad held at balance, folds its internal noise by pi^2/4, takes the IF side from .noise at 300 MHz, and refers both to the output through the conversion gain of a short transient in the same deck.

## The drawn core

![Drawn core](doc/core.png)

The core measures 1318 um2 (the bounding box, `signoff run signoff/core.toml`). The quad sits in the middle as two rows, each switch pair split ABBA along its row and the LO crossed between the rows. The bleed pair lies above it, interleaved ABBA in one well, the loads at the top are interdigitated rppd strips between shorted dummies, and the two transconductors lie below a substrate tie, each with its Cex beside it. The extraction gives 101 fF of wiring capacitance over all nets, of which 28.7 fF on t_p and 28.5 fF on t_n, and 11 fF on each output. signoff/core.toml runs DRC, LVS, extraction and the s11 row on the core alone, and its verdict is SIGNOFF PASS: no DRC error, an LVS match, and S11 of -15.5 dB at worst. `make layout` writes build/gds/core.gds, and `make layout-png` redraws doc/core.png.

## The model

model/thetamix.va is continuous-time Verilog-A with the ports of the thetamix subcircuit, compiled by OpenVAF (`make model`, build/model/thetamix.osdi) and loaded by signoff through the osdi key of [spice]. Each side holds a series R, L and C input network, a transconductor i = gm v - g3 v^3 on the voltage across that C, the t node as g_node and C_t against a switch pair that follows a square law from its sources and never carries negative current, switching by tanh(a_lo v_lo / v_k), switches that leave saturation as their drains near their sources, loads with the buffer's input behind its coupling, and the buffer's gain, cubic, coupling and output pole.

The command benches model_gain and model_iip3 (`python3 -m meas.model gain` and `iip3`) first fit every parameter at their corner from block benches on the netlist under test (benches/fit_*.sp and benches/sparam.sp, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), then write the .model card into the run folder. model_gain runs the model and the transistor conversion bench and prints the difference. model_iip3 runs the model with two tones at 5.400 and 5.410 GHz, at -30 and -36 dBm a tone, reads both products at 290 and 320 MHz over the second 100 ns window, prints the worse IIP3 at -30 dBm with the products' slopes, and prints the model's compression at -20 dBm. The fitting code is meas/modelfit.py, and the datasheet lists which bench gives each parameter. Each attempt at the fit is in notes/model.md.

## Use

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make convert` | sets up the Python environment, draws the core and runs the whole mixer at the typical corner on it; it prints gain_db |
| `make test` | sets up the Python environment and runs the pytest tests of the measurement code |

`bash .ci/run` is the CI job: it installs what it needs, runs the tests, draws the core and runs `signoff run` on both configurations in signoff/ (core.toml and thetamix.toml), and prints signoff/pending. `make twotone` runs the transistor two-tone at typ and slow_cold into notes/twotone.md, `make plots` redraws the datasheet's curves from short runs on the extracted core, and `make porting` runs the studies of the datasheet's porting section into notes/porting.md. `make gmid` repeats the gm/id sweep that sized the transconductor and the bleed pair (doc/gmid.png), and `make devices` prints the junction capacitance of M1 and the noise and temperature coefficient of rppd.

The project needs these tools on the machine: ngspice 45 with the OSDI models of the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk by default), OpenVAF (openvaf) for the model, Python 3 with venv (the KLayout Python module comes from PyPI into the project's environment), make, and signoff. signoff is the project's sign-off tool: it runs DRC, LVS and extraction on the drawn core, runs the benches at every corner and holds each figure to the locked limits in signoff/thetamix.limits.toml and signoff/core.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf_p, rf_n | input | RF, 100 ohm differential, DC-blocked on chip |
| lo_p, lo_n | input | LO, 100 ohm differential, 0.6 V peak-to-peak a side, AC-coupled on chip and biased at vlo |
| if_p, if_n | output | IF, 300 MHz, into 1 kohm differential and 0.3 pF a side |
| iref | input | 100 uA drawn from vdd into the pin by the bench |

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: gm, quad, bleed, load, bias, ifbuf, inductor (lumped Lg and Ls, Q of 10 at 5.4 GHz), and the levels core (which includes gm, quad, bleed and load) and thetamix |
| model/ | thetamix.va, the Verilog-A model |
| layout/ | core.py, the klayout.db script that draws the core on the kit's PCells, and plot.py, which draws doc/core.png |
| benches/ | ngspice decks, one a bench, named as the rows name them; lo_drive.inc, the LO drive and IF load that the running-LO benches share; fit_*.sp, the model's block benches, and model_*.sp, the decks that run the fitted model; twotone.sp, study_*.sp, gmid.sp and devices.sp for the make targets |
| meas/ | measurement code (numpy, scipy, scikit-rf) used by the benches' post scripts, the model's fitting and command benches (modelfit.py, model.py), and the make targets' generators of notes and plots |
| signoff/ | the two configurations (core.toml, the drawn core's DRC, LVS and S11; thetamix.toml, every row), the locked limits and the pending list |
| tests/ | pytest tests of meas/, with the inputs they use in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the picture of the drawn core and the plots |
| notes/ | design failures met on the way, with cause and fix, and the records of each attempt |

## Processor time

Each bench runs once a corner on one thread, on the extracted core. Times are from the run of `signoff run signoff/thetamix.toml` above, at typ, including the post script.

| Bench | Analyses | Processor time per run |
|---|---|---|
| conversion | operating point, transient of 33 ns at -40 dBm | 37 s |
| sparam | .sp from 4.5 to 6.5 GHz, LO at rest | 1 s |
| noise | .ac, two .noise runs, transient of 33 ns | 38 s |
| compression | transients at -20 and -40 dBm | 67 s |
| offset | transient of 33 ns, no RF, 30 mismatch samples at typ | 33 s a sample, about 17 min in all |
| current | transient of 33 ns, LO running, nominal and 30 mismatch samples at typ | 38 to 44 s a run, about 20 min in all |
| stability | .ac with the servo loop broken at vbld | 1 s |
| powerup | 320 ns with the LO running after a 20 ns ramp, then 3 us with the LO at rest after a 1 us ramp | 144 s |
| model_gain | the block benches (a 33 ns transient with the LO running, .sp, .ac, two DC sweeps), the model at -40 and -20 dBm, the transistor conversion bench | 72 s (wall time of one run) |
| model_iip3 | the block benches, the model two-tone of 220 ns at two levels, the model at -40 and -20 dBm | 41 s (wall time of one run) |

The whole run of signoff/thetamix.toml took 78 processor minutes, 12.6 minutes on 8 cores, of which the faults (five powerup runs under the servo fault, five sparam runs under the Cex slip with the layout redrawn) took 3.9 minutes. signoff/core.toml takes about 15 s (DRC 8 s, LVS and extraction 1 s each, s11 at five corners 3 s, and the crossed-LO fault 6 s).
