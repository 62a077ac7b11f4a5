# thetamix

thetamix is a 5.4 GHz double-balanced active downconversion mixer for the receive path of a 5 GHz WLAN radio on IHP SG13G2, built from sg13_lv devices at 1.2 V. An LO at 5.1 GHz converts the RF input to a 300 MHz IF, which a differential source-follower buffer drives into 1 kohm differential with 0.3 pF on each side. The circuit ports the low-noise Gilbert mixer of Ho and Saavedra (A 5.4 GHz Fully-Integrated Low-Noise Mixer, Journal of Integrated Circuits and Systems, 2011, Section 3) from 180 nm CMOS at 2 V. Its transconductor keeps the power-constrained simultaneous noise and input match, with a MIM capacitor Cex from gate to source, and its PMOS current-bleeding pair carries two thirds of the transconductor current so that the switch current and the load drop fit a 1.08 V supply. A slow servo holds the load drop, and with it the switch current, to a reference made from the reference current in the load's own rppd strips.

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

Every figure below comes from the schematic (no layout is drawn yet, and no model is built), from one run of `signoff run signoff/thetamix.toml`, whose verdict is SIGNOFF OPEN. The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, bcs rppd), slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C). Three rows are specified on extracted transistors and are met here on the schematic only.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Source | Bench |
|---|---|---|---|---|---|---|---|
| Conversion gain | >= 8 dB | 11.16 | 9.77 | 11.91 | 11.29 | schematic | conversion |
| Differential S11 at 5.4 GHz | <= -8 dB | -18.1 | -16.5 | -15.1 | -19.0 | schematic | sparam |
| SSB noise figure, estimate | <= 11 dB | 8.68 | 9.82 | 8.13 | 8.06 | schematic | noise |
| Compression at -20 dBm | <= 1 dB | 0.73 | | | | schematic | compression |
| Offset sigma, 30 samples | <= 10 mV | 2.29 | | | | schematic | offset |
| Supply current | <= 11 mA | 10.38 | | | | schematic | current |
| Servo phase margin | >= 60 deg | 77.4 | 84.9 | 78.0 | 73.7 | schematic | stability |
| Load drop after power-up, from its reference | <= 10 % | 0.45 | 4.39 | 2.86 | 1.34 | schematic | powerup |
| IIP3 | >= -12 dBm | not built | | | | model | model_iip3 |
| Model gain less transistor gain | within 1 dB | not built | | | | model | model_gain |

The stretch noise figure (9 dB at typ) is met at 8.68 dB. Each bench can be run alone at one corner with `make sim BENCH=NAME CORNER=typ`, which calls `signoff sim signoff/thetamix.toml NAME --corner typ`. The rows that are not met or not built, and every part of the specification not built yet, are listed in signoff/pending, which CI prints.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes the RF stage from .noise at 5.4 and 4.8 GHz with the quad held at balance, folds its internal noise by pi^2/4, takes the IF side from .noise at 300 MHz, and refers both to the output through the conversion gain of a short transient in the same deck.

## Use

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make convert` | sets up the Python environment and runs the whole mixer at the typical corner; it prints gain_db |
| `make test` | sets up the Python environment and runs the pytest tests of the measurement code |

`bash .ci/run` is the CI job: it installs what it needs, runs the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending. `make gmid` repeats the gm/id sweep that sized the transconductor and the bleed pair (doc/gmid.png), and `make devices` prints the junction capacitance of M1 and the noise and temperature coefficient of rppd.

The project needs these tools on the machine: ngspice 45 with the OSDI models of the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk by default), Python 3 with venv, make, and signoff. signoff is the project's sign-off tool: it runs the benches at every corner and holds each figure to the locked limits in signoff/thetamix.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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
| cells/ | one subcircuit a block: gm, quad, bleed, load, bias, ifbuf, inductor (lumped Lg and Ls, Q of 10 at 5.4 GHz), and the levels core and thetamix |
| benches/ | ngspice decks, one a bench, named as the rows name them; lo_drive.inc, the LO drive and IF load that the running-LO benches share; gmid.sp and devices.sp for the make targets |
| meas/ | measurement code (numpy, scipy, scikit-rf) used by the benches' post scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of meas/, with the inputs they use in tests/cases/ |
| doc/ | design review table and plots |
| notes/ | design failures met on the way, with cause and fix, and the records of each attempt |

## Processor time

Each bench runs once a corner on one thread. Times are from `signoff sim` at typ on this machine, including the post script.

| Bench | Analyses | Processor time per run |
|---|---|---|
| conversion | operating point, transient of 33 ns at -40 dBm | 11 s |
| sparam | .sp from 4.5 to 6.5 GHz, LO at rest | 2 s |
| noise | .ac, two .noise runs, transient of 33 ns | 12 s |
| compression | transients at -20 and -40 dBm | 28 s |
| offset | transient of 33 ns, no RF, 30 mismatch samples at typ | 12 s a sample, 350 s in all |
| current | transient of 33 ns, LO running | 11 s |
| stability | .ac with the servo loop broken at vbld | 2 s |
| powerup | supply ramp of 1 us, 3 us transient, LO at rest | 2 s |

A whole `signoff run` takes about 9 processor minutes, about 70 s on 8 cores.
