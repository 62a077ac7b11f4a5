# The t node

The RF current of each transconductor divides at its t node between the switch pair (g_sw) and the rest of the node (g_node and c_t). The model bench fits all three at every corner from fit_tnode.sp, with the LO running, and the split at 5.4 GHz is g_sw / |g_sw + g_node + j 2 pi f c_t|. On the release the split was 0.53 at typ (-5.6 dB), against 0.70 in the budget, and the conversion gain and noise figure at slow_hot were 9.93 dB and 10.30 dB. The aims were at least 10.5 dB and at most 9.8 dB there, on the extracted core.

The core now has M1 neutralized, the bleed pair at 40 um and 0.13 um, and t wiring within 30 fF a node. On the extracted core the split is 0.63 at typ (-4.0 dB), and slow_hot gives 12.87 dB and 9.73 dB. Both aims are met.

## Where the t node's admittance comes from

A small-signal study on the schematic at typ split the differential admittance at t by device, with the LO at rest at balance. A zero-volt source sat in each device's lead, and the AC was injected differentially at t at 5.4 GHz (scratch decks, not kept).

| Part | Conductance (mS) | Capacitance (fF) |
|---|---|---|
| M1's drain | 3.00 | 179 |
| M1's drain, gate held to its source | 1.80 | 55 |
| the two switches | 12.74 | 44 |
| the bleed device | 0.27 | 35 |

So most of M1's share does not come from its junction or its gds. The t swing reaches the gate through Cgd and drives the resonant gate network, and it comes back through gm as 124 fF and 1.2 mS. The bleed and the switch width, which the porting paper sizes (Ho and Saavedra, Section 3), are small levers here. On the same study, a cross-coupled capacitor of 15, 25 and 35 fF from each drain to the other gate took 36, 59 and 79 fF off the node.

The extracted core adds about 0.9 mS to g_node over the schematic with the same 31 fF put at each t node to ground (3.76 against 2.90 mS at typ). About 10 fF of the t wiring couples to s, which M1's own gate network feeds back in the same way.

## Attempts

Attempts 1 and 2 ran on the schematic, with 31 fF from each t node to ground standing in for the drawn wiring. "Reference" is the release's sizes on that same basis. Attempt 3 and the final design ran on the extracted core. Runs were `signoff sim` of model, conversion, noise and compression at typ and slow_hot on scratch copies of the tree, `--schematic` where stated. The LO-drive figures are the conversion gain at slow_hot with the LO 3 dB below and above nominal.

| | Release (extracted) | Reference (schematic) | 1: bleed 48 um, 0.2 um | 2: switches 32 um | 3: neutralized, switches 32 um, Ls 0.45 nH, Lg 3.4 nH (extracted) | Final (extracted) |
|---|---|---|---|---|---|---|
| c_t typ / slow_hot (fF) | 321 / 301 | 302 / 282 | 294 / 274 | 319 / 299 | 268 / 253 | 235 / 221 |
| g_node typ / slow_hot (mS) | 3.76 / 3.72 | 2.90 / 2.89 | 2.92 / 2.91 | 2.97 / 2.94 | 2.56 / 2.39 | 2.66 / 2.51 |
| g_sw typ / slow_hot (mS) | 8.72 / 7.80 | 8.86 / 7.94 | 8.90 / 8.02 | 9.59 / 8.67 | 9.60 / 8.65 | 8.73 / 7.82 |
| Split at typ / slow_hot | 0.527 / 0.507 | 0.568 / 0.549 | 0.576 / 0.559 | 0.578 / 0.562 | 0.632 / 0.618 | 0.628 / 0.613 |
| Gain typ / slow_hot (dB) | 11.85 / 9.93 | 12.03 / 10.21 | 12.20 / 10.41 | 12.37 / 10.64 | 13.93 / 12.26 | 14.43 / 12.87 |
| NF typ / slow_hot (dB) | 8.82 / 10.30 | 8.65 / 10.04 | 8.55 / 9.93 | 8.50 / 9.82 | 8.49 / 9.87 | 8.33 / 9.73 |
| Compression at typ (dB) | 0.69 | 0.73 | 0.74 | 0.78 | 0.76 | 0.74 |
| LO drive at slow_hot, below / above (dB) | 9.25 / 9.25 | 9.58 / 9.48 | 9.75 / 9.68 | 10.28 / 9.70 | 11.69 / 11.62 | 12.23 / 12.25 |
| t wiring, t_p / t_n (fF) | 30.9 / 30.4 | 31 (estimate) | 31 (estimate) | 31 (estimate) | 34.6 / 34.2 | 29.7 / 29.6 |

1. **Bleed 48 um at 0.2 um** (16 fingers of 3 um). It gave +0.20 dB and -0.11 dB at slow_hot. vbld then sits at 0.28 V at slow_hot with the LO at rest, 30 mV above the level where the servo's output sink leaves saturation, so it was not kept. The first run of this attempt read a stale GDS in the model bench (see below) and was repeated.
2. **Switches 32 um** (8 fingers of 4 um). The wider pair takes more of the current (g_sw +8%), and its lower vgs lifts t, so M1 gains 30 mV of vds. It gave +0.43 dB and -0.22 dB at slow_hot. With the extracted core's offset from the reference (-0.28 dB of gain, +0.26 dB of NF), the noise figure stays near 10.1 dB, short of its aim.
3. **M1 neutralized.** A 4.3 um MIM square (about 28 fF) runs from each drain to the other gate, with the switches at 32 um. Neutralization moves the input resonance up to 5.75 GHz and lowers the real part to 40 ohm, so Ls went to 0.45 nH and Lg to 3.4 nH (S11 -15.3 to -23.9 dB). Gain rose by 2.3 dB at slow_hot, but the noise figure read 9.87 dB, 0.07 dB over its aim. The retuned match cost about 0.2 dB of it, from Lg's loss. The drawn plates, their t straps and the wider quad also put 34.6 and 34.2 fF on the t nodes (33.3 and 33.4 fF after the redraw for current density), over the 30 fF allowed.

## Final design

Neutralization is kept. The t wiring was then brought within 30 fF, and the noise figure within its aim, as follows.

- **Bleed pair at 40 um and 0.13 um, 16 fingers of 2.5 um.** Most of a device's wiring is the lateral coupling of its own Metal1 strips, which scales with its width. Drawn at 40 um, the bleed's coupling to vdd falls by 1.4 fF a node and its junction by about 13 fF, for 0.28 mS more gds. The short channel keeps vbld at 0.32 V at slow_hot (0.33 V before). Sixteen fingers keep each drain strip's current within its Metal1 limit.
- **Switches back at 24 um.** The 32 um quad adds 1.7 fF of out coupling and 0.3 fF elsewhere to each t node, and with the bleed change the t wiring was still 31.7 and 31.6 fF. A 28 um pair with a 32 um bleed (2 um fingers) reached 30.09 fF on t_p, with vbld at 0.275 V at slow_hot.
- **Lg 3.22 nH and Ls 0.4 nH, as released.** The match sits at 5.55 GHz at typ (S11 -13.4 to -17.2 dB over the corners, against a limit of -8 dB). The noise figure is 0.23 dB lower than with the match retuned to 5.4 GHz (9.71 against 9.94 dB at slow_hot, with the same core).
- **The plates' gate lines run below both transconductor rows.** At first they ran across the quad's t_n row, which added 0.2 fF of t-to-gate coupling. The plates' own straps and fringe still add about 0.6 fF to vss and 0.8 fF to the far gate on each t node.
- **LO shunt 5.5 um square** (about 46 fF, from 80 fF). Neutralization moved the gain's balance between the LO 3 dB below and above nominal to 11.98 and 12.43 dB at slow_hot. 6 um gave 12.16 and 12.32 dB, and 5.5 um gives 12.24 and 12.27 dB.

The switch width did not change in the end, so the LO gate divider was re-centred for the neutralized core rather than for a new switch.

Over the whole specification (the CI run) every row stays met. The gain rose by 2.2 to 3.0 dB at every corner (12.38 dB at fast_hot is now the least), and the noise figure fell by 0.4 to 0.6 dB. Compression at -20 dBm went from 0.69 to 0.74 dB at typ. The least switch-pair current at the -20 dBm crest fell from 73 to 33 uA at typ, which design review 3 already lists. The offset sigma rose from 1.69 to 2.35 mV against 10 mV. The bleed devices' gate area fell from 12.8 to 5.2 um2, which most likely accounts for it, though no mismatch study separated it. The model's gain error stays within 0.11 dB.

The final column comes from the CI run of the finished issue (`bash .ci/run` on a fresh clone), after M1's replica feed was trimmed by 1.25% to keep M1's finger strips within their current-density bar (notes/density-range.md), which moved the gain by -0.01 dB and the noise figure by +0.02 dB at slow_hot. The design steps above were compared with `signoff sim signoff/thetamix.toml model conversion noise compression --corner typ,slow_hot` on scratch copies before that trim. The t wiring comes from `make tnode-wiring`. The figures at every corner are in the README.

## A run that misled

`signoff sim --schematic` gives a command bench (the model bench, which names its cells) the extracted core whenever a GDS of the core exists, even though the other benches run the schematic. In a scratch copy whose layout script had drawn a short between out_p and out_n, the model bench fitted that broken extraction. It read 11.44 dB of transistor gain against the conversion bench's figure for the same corner, which is how the fault was noticed. Scratch copies for schematic studies now carry no GDS.
