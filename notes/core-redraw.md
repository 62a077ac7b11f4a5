# Core redrawn for current density, with the strings beside the loads

The core was redrawn so that every strap, finger strip, contact group and via group carries at most 80% of its DC limit at fast_cold with the LO running (notes/current-density.md), and so that the reference and LO strings are drawn in the load block.

## What changed

| Part | Before | After |
|---|---|---|
| M1, M2 | 18 fingers of 5 um, 0.345 mA a drain strip at fast_cold (96% of Metal1) | 24 fingers of 3.75 um, 0.255 mA a drain strip (71%) |
| M1 drain bar | 0.2 um Metal2, one Via2 into a 0.3 um Metal3 trunk | Metal2 that widens from 0.35 to 1.05 um toward a riser of 12 Via2 at the row's middle |
| M1 source bar | 0.5 um Metal2 over the row | Metal2 that widens from 0.2 to 2.1 um toward the s pin, downward over the gate strap; the gate's Metal2 line runs below it and meets the strap at the row's inner end |
| t trunks | 0.3 um Metal3 | Metal3, 2.1 um from the transconductor to the quad row and 1.25 um from there to the bleed bar, over the middle of each transconductor row |
| Quad and bleed t bars | 0.2 um Metal2, single Via2 | Metal2 that widens toward the trunk (to 0.85 um in the quad, 1.1 um in the bleed), risers of 6 and 8 Via2 |
| Quad out bars | 0.2 um | 0.2 um where a bar carries a quarter of a switch, 0.35 um where it carries three quarters |
| Loads | each two parallel 1 um strips, r1 r2 r2 r1 between dummies | one 2 um strip each, the schematic's unit, between dummies |
| Strings | in the bias block | 28 strips of the same 2 um unit in two rows above the vdd strap, dummies at each row's ends |
| vdd | Metal1 well tie and 0.3 um Metal1 columns | a 2.36 um Metal2 strap between the loads and the strings (pin at its middle), Metal2 columns to a bus over the bleed's well tie, one Via1 on each bleed source strip |
| out risers | 0.3 um Metal3, single vias | 0.85 um Metal3 from the load to the t_p row, 0.45 um to the t_n row, 5 Via1 and 5 Via2 at the load, 3 Via2 at each row |

The loads hang below the vdd strap with out at their lower heads. The reference string starts at xrs1 and the LO string at xrl1, both on the strap, and each meanders through the lower row and back through the upper row to its pin (ref on xrs10, tlo on xrl18, both as Metal2 pins). Every dummy has its heads shorted by a Metal1 spine that ties to the strap.

## Checks

`signoff run build/work/layout/core.toml --out build/work/layout/core_run3` (a copy of signoff/core.toml with the layout at build/work/layout/gds/{cell}.gds, the fault rebuilding that GDS) ends in SIGNOFF PASS: no DRC error, an LVS match, and the crossed-LO fault fails lvs as it must. The same GDS from `make layout`, under `signoff run signoff/core.toml --out build/work/layout/core_final`, passes too. With the Cex slip patched in, the redrawn core gives S11 of -1.83 dB at typ and -1.63 dB at slow_cold, so that fault still misses its row. The kit's antenna deck (`run_drc.py --antenna_only`) finds no violation. The core measures 1909 um2, against 1318 um2 before, because of the two string rows.

LVS compares no resistor bodies, so the drawn values were checked by simulation. At typ (tt, 27 C), with out_p, out_n and ref held at 0.85 V and tlo at 0.55 V, a load reads 349.02 ohm and a string strip 349.02 ohm on the schematic and on the extracted core alike (a scratch deck on both netlists). The loads drawn as two 1 um strips read 0.5% low before.

## t-node wiring

Wiring is the sum of every extracted capacitor with one plate on the net, from Magic's netlist (capacitance only).

| Coupling to | t_p before | t_p after | t_n before | t_n after |
|---|---|---|---|---|
| s | 9.98 | 10.28 | 9.98 | 10.28 |
| vdd | 6.18 | 6.42 | 6.43 | 6.95 |
| out_p and out_n | 6.56 | 6.56 | 6.49 | 6.35 |
| vss | 1.59 | 2.46 | 1.76 | 2.42 |
| vbld | 1.40 | 1.57 | 1.18 | 1.24 |
| the other t | 0.98 | 1.26 | 0.98 | 1.26 |
| g | 1.05 | 1.18 | 1.06 | 1.18 |
| other nets | 0.93 | 1.03 | 0.59 | 0.63 |
| Total | 28.67 | 30.76 | 28.47 | 30.31 |

"Before" is the drawing of the previous release (`signoff run signoff/core.toml` on a worktree of it), "after" is core_run3 above. The t nodes gained 2.1 fF and end 0.8 fF over the 30 fF aim, about 0.04 dB of gain at fast_hot. Four trims were tried. Growing M1's source bar downward instead of over the drain strips saved 0.4 fF and was kept. The trunks on Metal4 gave 31.09 fF on t_p and on Metal5 31.31 fF, because the extra via pads outweigh the thinner coupling, and a wider gap to the substrate tie changed t_p by 0.05 fF, so both were dropped. Moving the bleed risers into the widened part of their bars, and the vdd bus to the top of the well tie, took 0.13 fF off t_p and were kept. The outputs carry 10.73 and 9.94 fF (10.95 and 10.87 before), and the whole core 158 fF (101 fF before), most of it on vdd and the string nodes.

## Figures on the redrawn core

Extracted core (build/work/layout/v2/core.gds, the GDS of core_run3) with the schematic of the bias, the buffer and the inductors, from `signoff sim build/work/layout/v2.toml conversion noise --corner slow_hot,fast_hot --out build/work/layout/bench_v2 -j 2` and `signoff sim build/work/layout/v2.toml sparam --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --out build/work/layout/sparam_v2 -j 2`. v2.toml is a copy of signoff/thetamix.toml with the core's layout pointed at that GDS, and the bias block is the working tree's at the time, with the power-down devices being added. The figures before are the README's, with Lg at 3.6 nH, while Lg is 3.35 nH now, so the change mixes the retune with the redraw.

| Figure | Corner | Before (Lg 3.6 nH) | After (Lg 3.35 nH) |
|---|---|---|---|
| Conversion gain (dB) | slow_hot | 9.19 | 9.65 |
| Conversion gain (dB) | fast_hot | 9.63 | 9.95 |
| Gain, LO 3 dB below / above (dB) | slow_hot | 8.52 / 8.55 | 9.00 / 8.99 |
| Gain, LO 3 dB below / above (dB) | fast_hot | 8.92 / 8.77 | 9.22 / 9.10 |
| SSB noise figure (dB) | slow_hot | 10.47 | 10.46 |
| SSB noise figure (dB) | fast_hot | 10.15 | 10.12 |
| S11 (dB) | typ | -18.2 | -27.0 |
| S11 (dB) | slow_hot | -16.1 | -20.8 |
| S11 (dB) | slow_cold | -15.5 | -20.3 |
| S11 (dB) | fast_cold | -20.2 | -35.5 |
| S11 (dB) | fast_hot | -22.5 | -29.0 |

The conversion bench's M1 probe now copies a 3.75 um finger, and reads 116 mV of VDS over VDSAT at slow_hot and 114 mV at fast_hot.

## M1's current with shorter fingers

M1's gate bias comes from a replica of two of M1's own 5 um fingers in the bias block. With M1 in 3.75 um fingers at the same VGS, M1 carries less current: 2.60 against 2.76 mA at typ and 3.06 against 3.24 mA at fast_cold, on the schematic with the LO running (`signoff sim ... current_density --corner typ,fast_cold --schematic`, the bench of notes/current-density.md, with 24 fingers and on a worktree with 18). The servo holds the switch current (0.556 mA a switch at typ in both), so the bleed takes the difference (1.49 against 1.64 mA). The replica was then changed to copy the new finger: three of M1's 3.75 um fingers (11.25 um) fed with 400 uA from eight pmos master fingers, 1/8 of M1, against two 5 um fingers at 350 uA (1/9) before, so M1 runs about 2% above its earlier current. The bleed then carries more, and `make current-density` at fast_cold put the quad-to-bleed trunks at 80.1% (2.003 mA in 1.25 um of Metal3) with M1 at 3.275 mA, a miss of the 80% bar. DESIGN_MA was raised to 3.4 mA for M1 and 2.1 mA for a bleed device, which widens those bars and trunks a step, and the rerun gives every piece at or under 80% (worst 76.8%, notes/current-density.md). The wiring on t_p and t_n is unchanged to 0.1 fF (30.85 and 30.41 fF, `signoff run signoff/core.toml`), DRC and LVS pass, and the crossed-LO fault still fails lvs.

The match of the redrawn core is then centred lower than on the schematic, because the drawn gate adds about 10 fF to each gate. With Lg at 3.35 nH the extracted minimum at typ fell at 5.30 GHz, and Lg was retuned to 3.22 nH, which puts it at 5.405 GHz (notes/match.md). The figures in the table above are those of the first redraw with Lg at 3.35 nH and the old replica; the sign-off figures of the release are in the README.

## Straps for the operating range, and the t nodes trimmed to 30 fF

The straps were sized for fast_cold, but the servo holds only the switch current, so M1's and the bleed's currents rise further with temperature and LO level. Over ss and ff, -20 and 85 C, 1.08 and 1.32 V and the LO at 0.3 and 0.424 V (`make current-density`, schematic), M1 and the bleed peak at ff, 85 C, 1.32 V with the LO at 0.424 V (3.436 and 2.203 mA), and the switches and loads at ff, -20 C, 1.32 V with the LO at 0.424 V (0.637 and 1.273 mA). On the previous drawing 16 pieces were over 80% there, the worst the bleed's drain bars at 83.8%. DESIGN_MA in layout/core.py is now about 2% over those figures: 3.5 mA for M1 and 2.25 mA for a bleed device, with the switches, loads and strings unchanged. The vdd strap's width now also follows its current, so the strings sit 0.04 um higher.

| Part | Before | After |
|---|---|---|
| M1 source bar, widest | 2.15 um | 2.2 um |
| Transconductor-to-quad trunks | 2.15 um Metal3 | 2.2 um |
| Quad-to-bleed trunks | 1.35 um Metal3 | 1.45 um |
| Bleed drain bars, widest | 1.15 um | 1.25 um |
| vdd bus over the well tie | 0.7 um | 0.75 um |
| vdd strap | 2.36 um, set by the rows | 2.4 um, sized for 3.83 mA |

The widening alone put t_p at 30.96 fF and t_n at 30.55 fF. Extracting the three device rows alone, with each finger strip labelled, showed where the wiring lies: about 22.4 fF of each t node sits in the rows themselves (the finger strips, contacts and gate straps), and the straps, bars, risers and trunks carry the other 8.6 fF. The largest share, about 3.2 fF, came from the bleed, where each drain bar ran the whole row across the other device's strips. These trims were kept:

| Trim | Effect |
|---|---|
| Bleed pair as a^4 b^8 a^4 in drains (m7, on t_p, in the middle half; m8, on t_n, in the outer quarters) instead of ABBA, each device still centred on the row | -0.62 fF on t_p and -0.11 fF on t_n: t_p's bar spans half the row and crosses no t_n strip |
| t_n's bar crosses the middle half on Metal4, with 4 Via2 and 4 Via3 at each end | -0.3 fF on t_n |
| Each bleed bar tapped at its own strip nearest the trunk, t_p's trunk stepping across above the quad | -0.26 fF on t_p and -0.17 fF on t_n: t_p's bar no longer runs out to the trunk over t_n's strips |
| Trunks just beside the quad (x = 5.85 um) instead of over the middle of each transconductor row (6.87 um) | -0.11 fF on t_p, +0.04 fF on t_n |
| M1's source bar 0.3 um and its drain bar 0.3 um from the row's edges instead of 0.5 um | -0.07 and -0.04 fF on each |
| row_n's t bar 0.25 um above the row's bottom instead of 0.55 um | -0.1 fF on t_n |

Together the trims take the t_p to t_n coupling from 1.31 to 0.46 fF. The matching of the bleed pair changes. Both devices keep their centroid at the row's middle, so a linear gradient still cancels, but m8 now holds both row ends and m7 none.

Wiring on the t nodes (fF), every extracted capacitor with one plate on the net:

| Coupling to | t_p before | t_p after | t_n before | t_n after |
|---|---|---|---|---|
| s_p and s_n | 10.28 | 10.14 | 10.30 | 10.16 |
| vdd | 6.43 | 6.34 | 6.98 | 6.79 |
| out_p and out_n | 6.58 | 6.76 | 6.36 | 6.27 |
| vss | 2.48 | 2.28 | 2.44 | 2.97 |
| vbld | 1.59 | 1.49 | 1.25 | 1.30 |
| g_p and g_n | 1.18 | 1.17 | 1.19 | 1.18 |
| lg_p and lg_n | 1.03 | 1.06 | 0.63 | 0.65 |
| the other t | 1.28 | 0.46 | 1.28 | 0.46 |
| other nets | 0 | 0 | 0 | 0.03 |
| Total | 30.85 | 29.71 | 30.41 | 29.80 |

"Before" is the previous release's core (`signoff run signoff/core.toml` in its CI job), "after" is `signoff run signoff/core.toml --out build/scratch/core_run` on this drawing, which ends in SIGNOFF PASS: no DRC error, an LVS match, s11 met, and the crossed-LO fault caught by lvs. The kit's antenna deck (`run_drc.py --antenna_only --mp=1`) finds no violation. The core measures 1920.8 um2 (1909.3 before) and carries 157.5 fF of wiring in all (158 before). `make tnode-wiring` reads the same figures from build/signoff/core/netlists/core.spice into Wiring on the t nodes, and CI fails on a t node over 30 fF.

Trims tried and not kept, each against the layout before it:

| Trim | t_p | t_n | Why not |
|---|---|---|---|
| M1's drain bars on Metal4, with a Via2 and Via3 stack on each drain strip | +0.11 | +0.23 | the stacks' pads and the bar's fringe to the substrate outweigh the weaker crossing |
| M1's drain bars above the active area, the drain strips extended to them | +0.07 | +0.07 | the coupling to s falls by 0.33 fF and that to vss rises by 0.39 fF |
| Either bleed bar 0.2 um nearer the row's middle | +0.05 to +0.06 | -0.01 to +0.06 | no gain |
| Bleed bars swapped, t_n's at the bottom | +0.45 | +0.06 | t_p's trunk then climbs the row and meets t_n's bridge |
| t_n's bridge on Metal5 | 0 | -0.07 | a third via array at each end for 0.07 fF |
| Quad's inner out bar on the t_p row 0.2 um higher | -0.06 | 0 | small, and t_n is the worse node |
| Substrate tie 0.4 um nearer the quad | -0.05 | +0.01 | small, and t_n is the worse node |
| Substrate tie 0.7 um further from M1's drain bars | -0.06 | -0.03 | small |

A wire's cost in Magic's extraction is mostly its fringe, about 30 to 50 aF for each micrometre of edge, so widening a bar or trunk for current costs little (the widening added 0.11 and 0.14 fF) and length costs much (about 0.1 fF for each micrometre of trunk).

Extracted core with the schematic of the bias, the buffer and the inductors, `signoff sim signoff/thetamix.toml conversion noise --corner slow_hot,fast_hot -j 2 --out build/scratch/convnoise`, beside the README's figures of the previous drawing:

| Figure | Corner | Previous drawing | This drawing |
|---|---|---|---|
| Conversion gain (dB) | slow_hot | 9.93 | 9.96 |
| Conversion gain (dB) | fast_hot | 10.12 | 10.16 |
| Gain, LO 3 dB below / above (dB) | slow_hot | 9.25 / 9.25 | 9.28 / 9.28 |
| Gain, LO 3 dB below / above (dB) | fast_hot | 9.37 / 9.27 | 9.40 / 9.30 |
| SSB noise figure (dB) | slow_hot | 10.30 | 10.29 |
| SSB noise figure (dB) | fast_hot | 9.99 | 9.98 |

The other benches, the model and the faults of signoff/thetamix.toml were not rerun on this drawing.
