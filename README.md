# thetamix

thetamix is a 5.4 GHz double-balanced active downconversion mixer for the receive path of a 5 GHz WLAN radio on IHP SG13G2, built from sg13_lv devices at 1.2 V. An LO at 5.1 GHz converts the RF input to a 300 MHz IF, which a differential source-follower buffer drives into 1 kohm differential with 0.3 pF on each side. The circuit ports the low-noise Gilbert mixer of Ho and Saavedra (A 5.4 GHz Fully-Integrated Low-Noise Mixer, Journal of Integrated Circuits and Systems, 2011, Section 3) from 180 nm CMOS at 2 V. Its transconductor keeps the power-constrained simultaneous noise and input match, with a MIM capacitor Cex from gate to source, and its PMOS current-bleeding pair carries most of the transconductor current (a share of about 0.6 at typ with the LO running) so that the switch current and the load drop fit a 1.08 V supply. The transconductor is neutralized by a MIM capacitor from each drain to the other gate, so that the swing at its drain (the t node) does not return through Cgd and the resonant gate network, and the switch pair takes 0.63 of the RF current at typ (notes/t-node.md). A slow servo holds the load drop, and with it the switch current, to a reference made from the reference current in a string of the load's own rppd strips, drawn beside the loads. A power-down input (en) turns every bias off for transmit and sleep.

The IP has three views: the schematic (cells/), the three drawn blocks (layout/core.py, with the reference and LO bias strings in its load block, layout/bias.py and layout/ifbuf.py), which signoff simulates from their extracted netlists, and a Verilog-A model (model/thetamix.va) that is fitted at each corner from block benches on the extracted blocks. Lg and Ls lie outside the drawn blocks and are lumped models in model/inductor.lib. The datasheet is doc/datasheet.md.

```
             vdd ──┬──────────────┬───────────────────────────────┐
                load R_L      bleed M7 M8 (gate vbld)              │
  lo_p lo_n ─C─┬─ quad M3..M6 ─── out_p out_n ─C─ ifbuf ─── if_p if_n ── 1 kohm, 0.3 pF
               │      │ t_p t_n ──┘     │ sense                (followers, mirror tails)
             R to vlo  gm M1 M2 + Cex   └─ servo amp ── vbld
  rf_p rf_n ─C─ Lg ─── gate        source ─ Ls ─ vss      (Cn: t_p to g_n, t_n to g_p)
  iref, en ─ bias: mirrors, M1 gate bias, vlo, servo amp, vtail, power-down switches
```

## Results

The core (gm, quad, bleed and load, with the reference and LO bias strings), the bias block and the IF buffer are drawn by layout/core.py, layout/bias.py and layout/ifbuf.py, and signoff simulates all three from their extracted netlists (Magic, capacitance only). Lg and Ls are the lumped models of model/inductor.lib, which both configurations give signoff in [spice] include, and only the wires between the blocks carry estimated loads in cells/thetamix.spice, each with its length. Every figure below comes from one run of `signoff run signoff/thetamix.toml` in CI's job (`bash .ci/run` on a fresh clone) on 2026-12-24, whose verdict was SIGNOFF PASS, unless its bench column names another command. The transistor figures are marked extracted: every block from its layout. The model figures come from the Verilog-A model, fitted in the same run at the same corner.

The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, res bcs with cap and hbt wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast_cold (ff, 1.32 V, -20 C, bcs) and fast_hot (ff, 1.08 V, 85 C, bcs).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Conversion gain | >= 8 dB | 14.20 | 12.63 | 14.97 | 14.07 | 12.11 | extracted | conversion |
| Gain, LO 3 dB below / above nominal | >= 8 dB | 13.56 / 13.50 | 11.87 / 12.15 | 14.74 / 14.08 | 13.37 / 13.39 | 11.26 / 11.46 | extracted | conversion |
| Differential S11 at 5.4 GHz | <= -8 dB | -15.4 | -13.5 | -14.4 | -16.6 | -14.2 | extracted | sparam |
| SSB noise figure, estimate | <= 11 dB | 8.32 | 9.71 | 7.99 | 7.56 | 9.45 | extracted | noise |
| Compression at -20 dBm | <= 1 dB | 0.71 | | | | | extracted | compression |
| Offset sigma, 30 samples | <= 10 mV | 1.94 | | | | | extracted | idle |
| Supply current | <= 11 mA | 9.10 | | | | | extracted | idle |
| Supply current, every one of 30 samples (stretch) | <= 11 mA | 8.72 to 9.47 | | | | | extracted | idle |
| Supply current over the idle window against the periods before | <= 1 | 0.9983 | | | | | extracted | idle |
| Servo phase margin | >= 60 deg | 75.9 | 82.9 | 78.0 | 70.6 | 77.3 | extracted | stability |
| Load drop after power-up, worse of LO at rest and running | <= 10 % | 2.48 | 0.39 | 1.31 | 4.02 | 3.98 | extracted | powerup |
| Standby current, en low, LO running | <= 1 uA at typ, <= 10 uA | 0.207 | 0.367 | 0.0021 | 0.121 | 4.81 (5.33 at 1.32 V) | extracted | standby |
| Standby current, second half of the window against the first | <= 1 at typ, slow_hot, fast_hot | 0.991 | 0.998 | 0.9987 | 1.00000 | 0.997 (0.999 at 1.32 V) | extracted | standby |
| Device stress in standby, 1.32 V, LO 3 dB above nominal | <= 1.6 V at slow_cold, fast_cold, fast_hot | | | 1.477 | 1.383 | 1.382 | extracted | standby |
| Wake time, en rising to the IF within 0.5 dB | <= 2000 ns | 130 | 157 | 187 | 97 | 107 | extracted | wake |
| IIP3 | >= -12 dBm | -5.75 | -5.93 | -7.75 | -5.56 | -6.44 | model | model |
| Model gain less transistor gain | within 1 dB | +0.06 | +0.00 | +0.05 | -0.10 | +0.11 | model | model |
| Compression at -20 dBm, model | | 0.32 | 0.33 | 0.51 | 0.31 | 0.38 | model | model |
| t node: c_t, g_node, g_sw (fF, mS, mS) | | 234, 2.63, 8.83 | 220, 2.48, 7.92 | 226, 2.34, 8.38 | 248, 3.04, 9.81 | 239, 2.82, 8.45 | model fit | model |
| Switch pair's share of the RF current at t, 5.4 GHz | | 0.634 | 0.619 | 0.636 | 0.638 | 0.609 | model fit | model |

The standby, standby-at-1.32 V, stress, wake and drift rows are the project's own, in signoff/thetamix.toml beside the locked ones: standby_current at most 1 uA at typ, standby_current_hot at most 10 uA at every corner, standby_current_high_supply at most 10 uA at fast_hot with the supply at 1.32 V, standby_stress at most 1.6 V (VGS_MAX, VGD_MAX and VGB_MAX of the lv MOS cards) at slow_cold, fast_cold and fast_hot with 1.32 V and the LO 3 dB above nominal, wake_time at most 2000 ns at every corner (IEEE 802.11, OFDM PHY characteristics: RX/TX turnaround below 2 us; the aim is 1 us), and the drift rows below. The model bench prints the fitted t node at every corner, and the share is g_sw / |g_sw + g_node + j 2 pi f c_t| at 5.4 GHz (0.53 at typ before the resize, notes/t-node.md).

The idle and standby benches read a short window of a current that is still settling, as an upper bound. After the LO starts, M1's gate bias settles through its feeds with a time constant of about 29 ns, so the supply current still falls by about 0.03% each IF period at 45 ns, and the settled current lies about 0.5% below the idle bench's figure. In standby the floating t nodes charge while the LO runs, and the bench's window read 44% above the settled current at typ, 11% at slow_hot and 4.2% at fast_hot (`make standby-settled`, notes/power-down.md, run on the resized core before the bias block and buffer were drawn). Both rows are maxima, so each bench prints its window's mean against the mean before it (supply_current_drift, at most 1 at typ) or its window's second half against its first (standby_drift and standby_drift_high_supply, at most 1 at typ, slow_hot and fast_hot, and at fast_hot with 1.32 V), so that a current rising across the window would fail. At slow_cold and fast_cold the t nodes settle within the window's first nanoseconds and the current is flat across it within the integration error, so the ratio reads 0.9987 and 1.00000 there in this run (1.0013 and 1.00002 in the run before) and cannot be relied on to show a fall. Those two corners are left out of the drift row and listed in signoff/pending, and the settled record shows the window 0.3% and 0.03% above the settled current there (2.10 nA and 0.1214 uA settled). Each bench's step, window and tolerance and the runs that justify them are in notes/run-length.md.

The stretch noise figure (9 dB at typ) is met at 8.32 dB. The stretch IIP3 of -8 dBm is judged on the model, which meets it at every corner, at worst -7.75 dBm at slow_cold. On the released drawing the extracted transistors' IIP3 lies below the model's at every corner, and misses the -8 dBm stretch at every corner. The model's IIP3 is the specification's figure, not a transistor figure. The model's compression at -20 dBm is 0.32 dB at typ against the transistors' 0.71 dB, so the model's linearity does not yet track the transistors' (notes/model.md, pending as review-21). The compression bench also prints the least current of each switch pair at the -20 dBm crest, 34 uA at typ (73 uA before the resize, since the gain rose by 2.6 dB). With the LO running the powerup bench reads vbld at 0.30 V at slow_hot and 0.28 V at slow_cold, and the servo's output sink keeps at least 143 mV of VDS less VDSAT at every corner. With the LO running the largest gate-drain, gate-source or gate-bulk voltage of a core device is 1.46 V, a switch's gate-bulk at the LO crest at fast_cold with the LO 3 dB above nominal (conversion bench, stress_v). All three planted faults of the mixer were caught in the same run on the extracted blocks: the swapped servo inputs fail servo_stability at every corner (the stability bench reads the loop's sign: -180 degrees at every corner, where the latched loop never crosses unity), the Cex slip fails s11 at every corner (-1.7 to -2.4 dB), and the bleed pull-up driven from enb fails conversion_typ (4.88 dB). The two bias faults patch cells/bias.spice and are rebuilt with `make layout`: layout/bias.py draws every gate on the net that the netlist gives its device, so the drawn bias block carries the same fault and still matches its netlist. Each drawn block's own configuration plants one slip in its layout script, which LVS catches (see The drawn blocks).

Each bench can be run alone at one corner with `make sim BENCH=NAME CORNER=typ`, which builds the layout and calls `signoff sim signoff/thetamix.toml NAME --corner typ`. The rows that are not met or not built, and every part of the specification not built yet, are listed in signoff/pending, which CI prints. `make crossings` runs the shortest benches at the crossings of the corner ranges on the three extracted blocks (notes/crossings.md), and `make records` runs the one-off mismatch records of the switch-pair current, the offset at two window lengths and the drop error at slow_hot (notes/mismatch-records.md). The records stay on the schematic, because the pairs bench reads the switch currents by device name, which an extracted block renames. Both were rerun on the drawn blocks of this release.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes the RF stage from .noise at 5.4 and 4.8 GHz with the quad held at balance, folds its internal noise by pi^2/4, takes the IF side from .noise at 300 MHz, and refers both to the output through the conversion gain of a short transient in the same deck.

## Modes

| Mode | en | Supply current | Notes |
|---|---|---|---|
| On | high (vdd) | 9.10 mA at typ | every locked row |
| Power-down | low (vss) | 0.207 uA at typ, at most 4.81 uA over the corners and 5.33 uA at fast_hot with 1.32 V (upper bounds; 0.149, 4.66 and 5.26 uA settled before the bias block and buffer were drawn) | LO may keep running; a reference current left on flows to vss through the iref switch |

With en low, an inverter in the bias block makes enb, a switch pulls the iref pin to vss (and carries a reference current left on, at 13 to 22 mV on the pin), the pmos master gate goes to vdd, M1's gate bias and the tail master go to vss, and vbld goes to vdd, so the bleed, the servo, both strings and the buffer tails stop. vlo is parked at the foot of four matched diode-connected nmos hung from enb, at about 0.21 of the supply, so that the running LO swings the switch gates about that level rather than about vss. The gates then peak at 0.48 to 0.53 V with the LO nominal. The switches conduct a little at the LO crests, but with M1 off they carry only its leakage. With vlo at vss, as first built, the LO 3 dB above nominal at 1.32 V took the gates to -0.34 V, 1.65 to 1.66 V below their drains, above the 1.6 V of the lv MOS cards. Parked, the largest gate-drain, gate-source or gate-bulk voltage of a core device is 1.38 to 1.48 V there (standby_stress). The chain draws 1 to 91 nA. The wake time runs from en's edge with the LO and a -40 dBm tone running. It is set by M1's gate bias rising through its 10 kohm feeds and by the servo slewing vbld down from vdd on its 40 uA. notes/power-down.md records the design and its checks.

## The drawn blocks

| Block | Script | Area (um2) | Wiring (fF) | Own configuration and its row |
|---|---|---|---|---|
| core | layout/core.py | 1938 | 162 | signoff/core.toml: s11 |
| bias | layout/bias.py | 16,801 | 408 | signoff/bias.toml: servo_offset, the servo amplifier's input offset, sigma of 30 samples at typ at most 5 mV: 3.18 mV |
| ifbuf | layout/ifbuf.py | 2323 | 100 | signoff/ifbuf.toml: buffer_gain at 300 MHz into the IF load, at least 0.6 V/V at every corner: 0.629 (fast_hot) to 0.661 (slow_cold) |

The areas and wiring are the bounding box and the total wiring capacitance that signoff reports for each block's extraction in the CI run. Each configuration runs DRC, LVS, extraction and its row, and plants one slip in its layout script that LVS catches: the LO of one switch pair crossed in the quad (core), the servo pair's drains crossed (bias), and the via stack of a buffer gate resistor moved from its upper head to its lower one (ifbuf). Every verdict in the CI run was SIGNOFF PASS. `make layout` writes build/gds/BLOCK.gds and the list of straps that the current-density record reads, and `make layout-png` redraws doc/BLOCK.png. The kit's antenna deck (`make antenna`, notes/antenna.md) finds no violation in any block. signoff runs no antenna rules, so that record stands in for them and is listed in signoff/pending with its reason.

![Drawn core](doc/core.png)

The quad sits in the middle of the core as two rows, each switch pair split ABBA along its row and the LO crossed between the rows, with the t trunks just beside it. The bleed pair lies above it in one well, its drains split a quarter, a half and a quarter (m7 in the middle half, m8 in the outer quarters), so that each device stays centred on the row. The loads and the two strings (ten strips for the servo's reference and eighteen for the LO bias) are 2 um rppd strips of one orientation, hung from one Metal2 vdd strap, the loads between shorted dummies below the strap and the strings in two rows above it with dummies at each row's ends. The two transconductors, each 24 fingers of 3.75 um, lie below a substrate tie, each with its Cex beside it. The two neutralization plates (4.3 um MIM squares) sit beside the t trunks above the transconductors, with their top plates on t, and their bottom plates run on Metal5 across their own transconductor row and below both rows to the far gate. The extraction gives 29.7 fF of wiring on t_p and 29.6 fF on t_n, against at most 30 fF (notes/tnode-wiring.md, `make tnode-wiring`), and 10.7 and 9.9 fF on the outputs. Most of a t node's wiring is the lateral coupling of the device rows' own strips, so the bleed pair was drawn narrower (notes/t-node.md, notes/core-redraw.md).

![Drawn bias block](doc/bias.png)

The bias block's transistors stand in seven rows of the kit's PCells on the left, each row with its gates below, its drain tracks above and a tie with its rail on top, joined by a bus of vertical Metal3 lines, one a net. The mirror masters and their copies are interdigitated between dummies (the reference diode with its copy ABBA, the pmos master with its three copies, the tail master with the string sinks), the servo's input pair is ABBA about one centre, and its mirrors are ABBA too. The power-down switches sit beside what they switch, and M1's gate replica takes its source from sret, M1's own return. The resistors and the capacitors (the 3.8 pF on vbld, the 2 pF RF blocks, the LO couplings and the 0.6 pF filters) lie to the right and reach the bus on Metal4. The servo's offset has a systematic part of about 8 mV, the 2.1% drop error that the powerup bench reads at typ (notes/bias-layout.md). The block is large because its capacitors are spread out, and it has not been compacted.

![Drawn IF buffer](doc/ifbuf.png)

The buffer's two followers share one row and its two tails another, each pair ABBA, and the couplings and gate resistors are mirrored about the centre line. The followers are 16 fingers of 2.5 um, so that each Metal1 strip carries two fingers' current within its limit, and each coupling has its gate side on the top plate, away from the substrate. The wiring on the follower gates costs about 3% of the buffer's gain against the schematic (0.649 against 0.629 at fast_hot).

Every strap, finger strip, contact group and via group of the three blocks carries at most 80% of its current-density limit (SG13G2 Process Specification, section 2.15) at its worst over ss and ff, -20 and 85 C, 1.08 and 1.32 V, with the LO nominal and 3 dB above, each with en high (16 schematic transients) and with en low and a reference current left on (16 operating points). The worst of the 459 pieces is M1's source strips at 79.0%, at ff, 85 C, 1.32 V with the LO 3 dB above, the PCell's 0.16 um Metal1 (M1's replica is fed 1.25% under four master units to keep them there, notes/density-range.md); in the bias block the worst is 61.7% and in the buffer 73.6% (notes/current-density.md, `make current-density`). signoff has no current-density check, so that record stands in for one and is listed in signoff/pending with its reason. CI runs the antenna, current-density and t-node wiring records after signoff and fails on any violation, a piece over 80% or a t node over 30 fF.

Lg is 3.22 nH a side. With M1 neutralized the gate sees less capacitance, so the extracted match has its minimum at 5.55 GHz at typ and between 5.44 and 5.64 GHz over the corners, with S11 of -13.4 to -17.2 dB at 5.4 GHz (notes/match.md, `make match MATCH_VIEW=extracted`, run on the extracted core before the bias block and buffer were drawn; the CI run reads -13.5 to -16.6 dB at 5.4 GHz on the three extracted blocks). That costs no row, and the noise figure is 0.23 dB lower at slow_hot than with Lg and Ls retuned to 3.4 and 0.45 nH for a match at 5.4 GHz (notes/t-node.md). The reference string hangs from the loads' own vdd and M1's gate replica takes its source from M1's return, so that drops on the supply wiring between the core and the bias block move the load drop little: with 2 ohm in vdd and vss the drop error moves by 0.14 and 0.21 points at slow_cold and slow_hot, against 2.30 and 2.86 points with the strings in the bias block (schematic, notes/supply-wiring.md, `make supply-wiring`).

## The model

model/thetamix.va is continuous-time Verilog-A with the ports of the thetamix subcircuit, en last, compiled by OpenVAF (`make model`, build/model/thetamix.osdi) and loaded by signoff through the osdi key of [spice]. Each side holds a series R, L and C input network, a transconductor i = gm v - g3 v^3 on the voltage across that C, the t node as g_node and C_t against a switch pair that follows a square law from its sources and never carries negative current, switching by tanh(a_lo v_lo / v_k), switches that leave saturation as their drains near their sources, loads with the buffer's input behind its coupling, and the buffer's gain, cubic, coupling and output pole. With en low the transconductor and buffer gains fall to zero through a tanh of en against half the supply, so the output rests at its bias.

The command bench model (`python3 -m meas.model bench`) first fits every parameter at its corner from block benches on the netlist under test (benches/fit_*.sp and benches/sparam.sp, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), once for every row that reads it, then writes the .model card into the run folder. It runs the model and the transistor conversion bench and prints the difference (gain_error_db) and the model's compression at -20 dBm. It then runs the model with two tones at 5.400 and 5.410 GHz, at -30 and -36 dBm a tone, reads both products at 290 and 320 MHz over the second 100 ns window, and prints the worse IIP3 at -30 dBm (iip3_dbm) with the products' slopes. The fitting code is meas/modelfit.py, and the datasheet lists which bench gives each parameter. Each attempt at the fit is in notes/model.md.

## Use

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make convert` | sets up the Python environment, draws every block and runs the whole mixer at the typical corner on them; it prints gain_db |
| `make test` | sets up the Python environment and runs the pytest tests of the measurement code |

`bash .ci/run` is the CI job: it installs what it needs, runs the tests, draws every block, runs `signoff run` on every configuration in signoff/ (bias.toml, core.toml, ifbuf.toml and thetamix.toml), runs `make antenna`, `make current-density` and `make tnode-wiring` (each fails the job on an antenna violation, a piece over 80% of its current-density limit or a t node over 30 fF of wiring), runs `make cost`, and prints signoff/pending. `make cost` counts the accepted transient time points of every transistor-level run in the job from the `rusage accept` line that follows each transient, fails above the budget of 1.6 million, and writes notes/ci-cost.md with the job's processor time. `make twotone` runs the transistor two-tone at typ and slow_cold into notes/twotone.md, `make plots` redraws the datasheet's curves from short runs on the extracted blocks, and `make porting` runs the studies of the datasheet's porting section into notes/porting.md. `make gmid` repeats the gm/id sweep that sized the transconductor and the bleed pair (doc/gmid.png), and `make devices` prints the junction capacitance of M1 and the noise and temperature coefficient of rppd. `make standby-settled` records the settled standby current at every standby condition beside the standby bench's figure (notes/power-down.md, about an hour on 2 cores), `make supply-wiring` the supply-wiring record (notes/supply-wiring.md), `make servo-loop` the servo's loop gain with the LO running at every corner on the schematic (notes/servo-loop.md, about 40 minutes on 2 cores), and `make match` the input match at every corner (notes/match.md). These run outside CI.

The project needs these tools on the machine: ngspice 45 with the OSDI models of the IHP SG13G2 kit under $PDK_ROOT (/opt/pdk by default), OpenVAF (openvaf) for the model, Python 3 with venv (the KLayout Python module comes from PyPI into the project's environment), make, and signoff. signoff is the project's sign-off tool: it runs DRC, LVS and extraction on the drawn blocks, runs the benches at every corner and holds each figure to the locked limits in signoff/thetamix.limits.toml and signoff/core.limits.toml, and to the project's own limits of the bias block and the buffer in signoff/bias.limits.toml and signoff/ifbuf.limits.toml. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf_p, rf_n | input | RF, 100 ohm differential, DC-blocked on chip |
| lo_p, lo_n | input | LO, 100 ohm differential, 0.6 V peak-to-peak a side, AC-coupled on chip and biased at vlo |
| if_p, if_n | output | IF, 300 MHz, into 1 kohm differential and 0.3 pF a side |
| iref | input | 100 uA drawn from vdd into the pin by the bench |
| en | input | 1.2 V CMOS, high for on, low for power-down; the last port |

## Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block: gm, quad, bleed, load, bias, ifbuf, and the levels core (which includes gm, quad, bleed and load) and thetamix |
| model/ | thetamix.va, the Verilog-A model, and inductor.lib, the lumped Lg and Ls (Q of 10 at 5.4 GHz) |
| layout/ | core.py, bias.py and ifbuf.py, the klayout.db scripts that draw each block on the kit's PCells and list its straps for the current-density record; draw.py, what they share (layers, boxes, via stacks and risers, PCell rows, trunks); plot.py, which draws doc/BLOCK.png |
| benches/ | ngspice decks, one a bench, named as the rows name them; lo_drive.inc, the LO drive and IF load that the running-LO benches share; idle.sp, the offset and supply current from one record; fit_*.sp, the model's block benches, and model_*.sp, the decks that run the fitted model; standby.sp and wake.sp for the power-down rows, and standby_settled.sp for its settled record; twotone.sp, study_*.sp, gmid.sp, devices.sp, current_density.sp, supply_wiring.sp and servo_loop*.sp for the make targets |
| meas/ | measurement code (numpy, scipy, scikit-rf) used by the benches' post scripts, the model's fitting and command benches (modelfit.py, model.py), and the make targets' generators of notes and plots |
| signoff/ | the configurations (core.toml, bias.toml and ifbuf.toml, each drawn block's DRC, LVS and own row; thetamix.toml, every row), the locked limits, the bias block's and buffer's own limits and the pending list |
| tests/ | pytest tests of meas/, with the inputs they use in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the pictures of the drawn blocks and the plots |
| notes/ | design failures met on the way, with cause and fix, and the records of each attempt |

## Processor time

Each bench runs once a corner on one thread, on the three extracted blocks. Times are the mean wall time of one run in the last CI run (on the final commit, with the same points and figures as the run above), including the post script, from the first and last files of its run folder. Eight runs shared the machine's 8 cores. Points are the accepted transient time points of one run (notes/ci-cost.md), and each transient's step, window and tolerance are justified in notes/run-length.md.

| Bench | Analyses | Points per run | Time per run |
|---|---|---|---|
| conversion | operating point, transient of 23.4 ns at -40 dBm | 9,742 to 12,972 | 77 s |
| sparam | .sp from 4.5 to 6.5 GHz, LO at rest | 0 | 2 s |
| noise | .ac, two .noise runs, transient of 23.4 ns | 11,911 to 12,761 | 77 s |
| compression | transients of 23.4 ns at -20 and -40 dBm, typ only | 20,274 | 124 s |
| idle | transient of 26.7 ns with the LO running and no RF, nominal and 30 mismatch samples at typ | 12,643 to 12,757 | 94 s |
| stability | .ac with the servo loop broken at vbld | 0 | 2 s |
| powerup | 280 ns with the LO running after a 20 ns ramp, then 2 us with the LO at rest after a 1 us ramp | 36,677 to 38,415 | 192 s |
| standby | transients of 16 ns with en low and the LO running, reference off, and reference on at the nominal LO | 3,947 to 7,350 | 35 s |
| wake | transient of 313.5 ns, en rising after 13 ns with the LO and a -40 dBm tone running | 35,879 to 36,303 | 183 s |
| model | the block benches (fit_tnode's transient of 33.3 ns at 3 ps), the conversion bench, the model at -40 and -20 dBm and its two-tone | 29,142 to 31,228 | 199 s |
| servo_offset (signoff/bias.toml) | DC sweep of the servo amplifier's inputs, 30 mismatch samples at typ | 0 | |
| ifbuf_gain (signoff/ifbuf.toml) | operating point and .ac of the buffer alone | 0 | |
| current_density (make current-density) | transient of 16 ns with the LO running, then an operating point with en low, schematic, 16 conditions | about 2,800 | |

The whole CI job wrote 1,280,275 transistor-level time points, 80.0% of its budget of 1.6 million (notes/ci-cost.md, `make cost`), against 1,277,473 with the bias block and buffer on their schematic. On the final commit it took 19 minutes 41 seconds on 8 cores on a fresh clone with an empty HOME, and 130.4 processor-minutes (bash's `times` for the job), against 83.5 processor-minutes for the release before, since each point costs more with three extracted blocks. On a machine of 2 cores the job needs about 65 minutes of processor time a core, within CI's 120 minutes. The mixer's three faults took 45 s. The block configurations' checks took 26 s (bias), 14 s (core) and 10 s (ifbuf), their layout slips included.
