# thetamix datasheet

thetamix is a double-balanced active downconversion mixer for the 5 GHz WLAN receive path, built from the sg13_lv devices of IHP SG13G2 at 1.2 V. An RF input at 5.4 GHz is converted by an LO at 5.1 GHz to a 300 MHz IF, which a differential source-follower buffer drives into 1 kohm differential with 0.3 pF on each side. The design ports the low-noise Gilbert mixer of Ho and Saavedra (A 5.4 GHz Fully-Integrated Low-Noise Mixer, Journal of Integrated Circuits and Systems, 2011, Section 3) from 180 nm CMOS at 2 V. Its transconductor keeps the power-constrained simultaneous noise and input match (PCSNIM) with a MIM capacitor Cex from gate to source, and a PMOS bleed pair carries most of the transconductor current, so that the switch current and the load drop fit a 1.08 V supply.

## Block diagram

```
             vdd ──┬──────────────┬───────────────────────────────┐
                load R_L      bleed M7 M8 (gate vbld)              │
  lo_p lo_n ─C─┬─ quad M3..M6 ─── out_p out_n ─C─ ifbuf ─── if_p if_n ── 1 kohm, 0.3 pF
               │      │ t_p t_n ──┘     │ sense                (followers, mirror tails)
             R to vlo  gm M1 M2 + Cex   └─ servo amp ── vbld
  rf_p rf_n ─C─ Lg ─── gate        source ─ Ls ─ vss
  iref, en ─ bias: mirrors, M1 gate bias, vlo, servo amp, vtail, power-down switches
```

| Block | Devices | Function |
|---|---|---|
| Transconductor (gm) | M1, M2: 90 um (24 fingers of 3.75 um), L = 0.13 um; Cex: 8 um square cap_cmim; Cn: 4.3 um square cap_cmim from each drain to the other gate | Inductively degenerated common source, Ct = Cgs + Cex for the match, neutralized so that the drain's swing does not return through Cgd |
| Switching quad | M3 to M6: 24 um (8 fingers of 3 um), L = 0.13 um | Gilbert switches, common centroid in the layout |
| Bleed pair | M7, M8: 40 um pmos (16 fingers of 2.5 um), L = 0.13 um | Carries the transconductor current that the switches do not |
| Loads | rppd, 350 ohm a side from 2 um unit strips, with a ten-strip reference string and an eighteen-strip LO bias string of the same unit | IF load, the servo's reference drop and the LO bias, all from one vdd strap |
| Bias | mirrors, M1 gate replica, vlo replica, servo amplifier (input pair 4 um in two fingers, L = 0.5 um), power-down switches, vlo's park chain, RF DC blocks, LO couplings | Holds the load drop to a reference made from iref, and with it the switch current; turns every bias off with en low |
| IF buffer | 0.5 pF AC couplings, followers of 40 um (16 fingers of 2.5 um), L = 0.13 um, mirror tails of 120 um, L = 0.5 um | Drives the IF load |
| Lg, Ls | 3.22 nH and 0.4 nH lumped, Q of 10 at 5.4 GHz (model/inductor.lib) | Kept outside the drawn blocks; with M1 neutralized the match lies at about 5.55 GHz, where the noise figure is lower |

At the t node the RF current divides between the switch pair and the rest of the node. With the transconductor neutralized and the bleed pair short and narrow, the pair takes 0.60 to 0.63 of it at 5.4 GHz over the corners (model fit, notes/t-node.md). The switch current is the transconductor current less the bleed current, so a slow servo holds it where it is used. It compares the common mode of the outputs with vdd less a reference drop, made by a copy of iref in a string of the load's own rppd strips drawn beside the loads on the same vdd strap, and drives the bleed gates (vbld). The load drop, and with it the switch current, then follows iref and the rppd ratio at every corner, whether the LO runs or rests.

The IP has three views. The schematic is cells/*.spice. The three drawn blocks, the core (transconductors, quad, bleed pair, loads and strings), the bias block and the IF buffer, come from layout/core.py, layout/bias.py and layout/ifbuf.py and are simulated from their extracted netlists, with Lg and Ls as lumped models and estimated loads on the wires between the blocks. The Verilog-A model (model/thetamix.va) follows the signal path and is fitted at each corner from block benches on the extracted blocks.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf_p, rf_n | input | RF, 100 ohm differential, DC-blocked on chip |
| lo_p, lo_n | input | LO, 100 ohm differential, 0.6 V peak-to-peak a side at the source (-3.5 dBm of available power), AC-coupled on chip and biased at vlo |
| if_p, if_n | output | IF, 300 MHz, into 1 kohm differential and 0.3 pF a side |
| iref | input | 100 uA drawn from vdd into the pin |
| en | input | 1.2 V CMOS, high for on, low for power-down |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| RF | 5.4 GHz, up to -20 dBm for less than 1 dB of compression |
| LO | 5.1 GHz, trapezoid with 40 ps edges (10 to 90%), 0.212 to 0.424 V peak a side at the source |
| Reference current | 100 uA |

The supply current is 9.10 mA at typ (extracted blocks, idle bench), an upper bound of the settled current, which lies about 0.5% lower (run-length note), of which the transconductors take 5.6 mA (schematic, LO running), the followers 2.4 mA and the bias, the servo, the strings and iref the rest. Over 30 mismatch samples at typ it lies between 8.72 and 9.47 mA.

## Power-down

| Mode | en | Supply current (extracted blocks) |
|---|---|---|
| On | high | 9.10 mA at typ |
| Power-down | low | 0.207 uA at typ, 0.0021 to 4.81 uA over the corners, 5.33 uA at fast_hot with 1.32 V; settled 0.149 uA, 0.0021 to 4.66 uA and 5.26 uA (`make standby-settled`, run before the bias block and buffer were drawn) |

With en low the bias block ties every bias node to a rail or a parked level: the iref pin, M1's gate bias and the tail master to vss, the pmos master gate and vbld to vdd, and vlo to the foot of a chain of four matched diode-connected nmos hung from enb, at about 0.21 of the supply. A reference current left on flows to vss through the iref switch at 13 to 22 mV on the pin, and the supply current then rises by at most 0.11 uA. The LO may keep running. The switch gates then swing about the parked vlo and peak at 0.48 to 0.53 V with the LO nominal, so the switches conduct a little at the crests, but with M1 off they carry only its leakage. With 1.32 V and the LO 3 dB above nominal, the largest gate-drain, gate-source or gate-bulk voltage of a core device is 1.38 to 1.48 V, within the 1.6 V of the lv MOS cards (standby_stress). With vlo at vss it was 1.65 to 1.66 V. After en rises, with the LO and a -40 dBm tone running, every IF period lies within 0.5 dB of the settled amplitude after 130 ns at typ and at most 187 ns over the corners (wake bench), against the 2 us that the RX/TX turnaround of IEEE 802.11 (OFDM PHY characteristics) allows.

## Results

The corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, res bcs with cap and hbt wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast_cold (ff, 1.32 V, -20 C, bcs) and fast_hot (ff, 1.08 V, 85 C, bcs). Every figure comes from `signoff run signoff/thetamix.toml` in CI's job on 2026-12-24. Extracted means the three drawn blocks from their extracted netlists; model means the Verilog-A model fitted at that corner.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | >= 8 | 14.20 | 12.63 | 14.97 | 14.07 | 12.11 | extracted |
| Gain, LO 3 dB below / above nominal (dB) | >= 8 | 13.56 / 13.50 | 11.87 / 12.15 | 14.74 / 14.08 | 13.37 / 13.39 | 11.26 / 11.46 | extracted |
| Differential S11 at 5.4 GHz (dB) | <= -8 | -15.4 | -13.5 | -14.4 | -16.6 | -14.2 | extracted |
| SSB noise figure, estimate (dB) | <= 11 | 8.32 | 9.71 | 7.99 | 7.56 | 9.45 | extracted |
| Compression at -20 dBm (dB) | <= 1 | 0.71 | | | | | extracted |
| Offset sigma, 30 samples (mV) | <= 10 | 1.94 | | | | | extracted |
| Supply current (mA) | <= 11 | 9.10 | | | | | extracted |
| Servo phase margin (deg) | >= 60 | 75.9 | 82.9 | 78.0 | 70.6 | 77.3 | extracted |
| Load drop after power-up (%) | <= 10 | 2.48 | 0.39 | 1.31 | 4.02 | 3.98 | extracted |
| Standby current, en low (uA) | <= 1 at typ, <= 10 | 0.207 | 0.367 | 0.0021 | 0.121 | 4.81 (5.33 at 1.32 V) | extracted |
| Device stress in standby, 1.32 V, LO 3 dB above (V) | <= 1.6 | | | 1.477 | 1.383 | 1.382 | extracted |
| Wake time (ns) | <= 2000 | 130 | 157 | 187 | 97 | 107 | extracted |
| IIP3 (dBm) | >= -12 | -5.75 | -5.93 | -7.75 | -5.56 | -6.44 | model |
| Model gain less transistor gain (dB) | within 1 | +0.06 | +0.00 | +0.05 | -0.10 | +0.11 | model |
| Compression at -20 dBm, model (dB) | | 0.32 | 0.33 | 0.51 | 0.31 | 0.38 | model |
| Switch pair's share of the RF current at t | | 0.634 | 0.619 | 0.636 | 0.638 | 0.609 | model fit |
| Servo amplifier's input offset, sigma of 30 samples (mV) | <= 5 | 3.18 | | | | | extracted bias block, signoff/bias.toml |
| Buffer gain at 300 MHz into the IF load (V/V) | >= 0.6 | 0.652 | 0.642 | 0.661 | 0.656 | 0.629 | extracted buffer, signoff/ifbuf.toml |

The standby, stress and wake rows are the project's own, beside the specification's, and so are the servo offset and buffer gain rows of the bias block's and buffer's own configurations. The LO 3 dB below nominal now costs 0.77 dB of gain at slow_hot and the LO 3 dB above 0.49 dB (0.64 and 0.62 dB with the schematic bias block, where the LO shunt was centred), since the drawn bias block adds its own wiring to the LO gate divider. The servo's phase margin is lowest at fast_cold, 70.6 degrees against 74.4 on the schematic, and with the LO running it moves by at most 0.4 degrees (servo-loop note, schematic at every corner). With the LO running the largest gate-drain, gate-source or gate-bulk voltage of a core device is 1.46 V, a switch's gate-bulk at the LO crest at fast_cold with the LO 3 dB above nominal (conversion bench). The transistor figures come from transients cut to the shortest window and loosest tolerance that agree with a reference run at half the step and a tighter tolerance (run-length note): the conversion gain reads 0.02 to 0.03 dB below such a reference, and the standby and supply currents are read before they settle, as upper bounds. The stretch IIP3 of -8 dBm is met by the model at every corner. On the released drawing the extracted transistors' IIP3 lies below the model's at every corner, and misses the -8 dBm stretch at every corner. The model's IIP3 is the specification's figure, not a transistor figure. The model leaves out the products that already arise at M1's gate, part of the quad's and the buffer's mixing with the LO ripple (model fitting note). The model's compression at -20 dBm (0.32 dB at typ) likewise reads lower than the transistors' 0.71 dB.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench takes the RF stage from .noise at 5.4 and 4.8 GHz with the quad held at balance, folds its internal noise to the IF by pi^2/4 (the RF and image bands and the odd LO harmonics of an ideally switched quad, for white noise), counts the source in the signal and image bands at 290 K, takes the IF side from .noise at 300 MHz, and refers both to the output through the conversion gain of a short transient in the same bench.

## Curves

Each plot is made by the commands of `make plots` (meas/plots.py) on the three extracted blocks, run on 2026-12-24 with the cells of the finished release, except the drawn blocks, which `make layout-png` draws. The runs use the benches as CI runs them (the conversion bench's window of one IF period from 20 ns at 4 ps).

![Conversion gain against LO drive](gain_lo_drive.png)

The gain against the LO amplitude at the source stays within 0.85 dB of nominal between the 3 dB points at every corner plotted (0.70 dB at typ, 0.77 dB at slow_hot, 0.85 dB at fast_hot). At 0.15 V it is 9.58 dB at slow_hot and 8.93 dB at fast_hot, and it falls below 8 dB only at 0.1 V (6.27 and 5.62 dB). At 0.5 V it is 11.49 dB at slow_hot and 10.76 dB at fast_hot, where the on switch goes further into triode at the LO crest (LO drive note).

![Conversion gain against input power](compression.png)

At typ the gain is 0.71 dB down at -20 dBm, and 1 dB down at -18.6 dBm.

![Differential S11](s11.png)

With Lg at 3.22 nH and M1 neutralized the best match lies at 5.55 GHz at typ and between 5.44 and 5.64 GHz over the corners (match note), and S11 at 5.4 GHz lies between -13.5 and -16.6 dB.

![Noise contributions](noise.png)

At typ the folded RF stage gives 35% of the output noise, the IF side (loads, quad, servo sense and buffer) 34%, and the source in its image band 16%. Before the resize the IF side gave 42%, since less of the RF current reached the switches.

![Drawn core](core.png)

The core measures 1938 um2, with 29.7 fF of wiring on t_p and 29.6 fF on t_n against at most 30 fF (`signoff run signoff/core.toml` and `make tnode-wiring` in the CI run). The neutralization plates sit beside the t trunks.

![Drawn bias block](bias.png)

The bias block measures 16,801 um2 with 408 fF of wiring (`signoff run signoff/bias.toml`). Its transistors stand in seven rows on the left, the mirrors interdigitated between dummies and the servo's input pair ABBA, and its capacitors and resistors lie to the right. The servo amplifier's input offset has a sigma of 3.18 mV over 30 samples at typ on the extracted block (at most 5 mV, the block's own row).

![Drawn IF buffer](ifbuf.png)

The buffer measures 2323 um2 with 100 fF of wiring (`signoff run signoff/ifbuf.toml`). Its followers and tails are ABBA pairs, and its couplings and gate resistors are mirrored. Its gain at 300 MHz into the IF load is 0.629 to 0.661 V/V over the corners on the extracted block (at least 0.6, the block's own row).

Every strap, strip and via group of the three blocks carries at most 80% of its current-density limit at its worst over ss and ff, -20 and 85 C, 1.08 and 1.32 V and the LO nominal and 3 dB above, with en high and with en low (worst 79.0%, M1's source strips at ff, 85 C, 1.32 V with the LO 3 dB above, `make current-density`), and the kit's antenna deck finds no violation in any block (`make antenna`).

## Porting from 180 nm at 2 V

The original runs its core from 2.0 V at 18 mA, with 0.18 um devices at 0.13 mA/um (Ho and Saavedra, Sections 3 and 4). Each change below names the simulation that justifies it. The porting note (notes/porting.md, `make porting`) holds the full tables, which are on the schematic.

### Bias density

At 0.13 mA/um a 0.13 um sg13_lv transistor is velocity-saturated, with gm/id of 4 to 5, and would miss the gain and the match. The gm/id sweep (`make gmid`, doc/gmid.png, at tt 27 C and ss 85 C with VDS = 0.3 V) puts gm/id = 8.5 at 35 uA/um (tt) and 29 uA/um (ss, 85 C), In the circuit M1's VDSAT is 0.18 to 0.21 V (stack study), where the design review estimated 0.25 to 0.3 V at the original's density. M1 is therefore 90 um wide. In the circuit it carries 2.62 mA a side at typ and 2.11 mA at slow_cold with the LO at rest (schematic).

### Headroom

At 1.08 V the stack from vdd to vss must hold the load drop, the switch's VDS and M1's VDS. At slow_cold with the LO at rest the load drops 0.37 V to 0.71 V at the outputs, the switch takes 0.42 V (249 mV above VDSAT), t sits at 0.29 V and M1 keeps 101 mV above VDSAT over 2.9 mV on Ls (stack study, schematic). With the LO running the tail rises to 0.38 V, M1 keeps at least 150 mV and the on switch only 19 mV at the LO crest. M1's whole current in the 380 ohm load would drop 0.80 V at slow_cold and 0.92 V at typ, which leaves no room for the two VDS above.

### Bleed ratio

The servo sets the switch current, so the bleed share follows from the reference drop. The bleed study replaces the servo by a swept vbld (an ideal source, a study of the design space only) and runs the conversion bench at each share. Below a share of about 0.26 at typ (0.14 at slow_cold) the switches are in triode even at balance, and with the LO running the on switch stays in triode at the LO crest up to a share of about 0.65 (0.61 at slow_cold). The gain rises from 3.1 dB with no bleed to a peak of 12.10 dB at a share of 0.6 at typ (12.44 dB at slow_cold), and falls beyond it as the switch current shrinks toward the RF current. The design runs at a share of 0.575 at rest and 0.596 with the LO running at typ, and 0.54 and 0.57 at slow_cold, near the peak of the gain. That is less than the two thirds first planned, because M1 settled at 2.6 mA rather than 3 mA while the load drop stayed at the value that the switch current of about 1 mA needs.

### Cex sizing

PCSNIM adds Cex across the gate and source so that, at the current that the power budget allows, Ct places the noise optimum and the match together with inductors that can be built. The Cex study sweeps Cex from none to 11 um square, re-tuning Lg at each point so that the input reactance at 5.4 GHz stays at the design's (schematic, typ and slow_hot). It was run by `make porting` on the schematic of the previous release, whose Lg was 3.6 nH, so the reactance it holds is that release's (+15.7 ohm differential at typ), before the match was centred at 5.4 GHz with Lg at 3.22 nH on the drawn core.

| Cex side (um) | Lg (nH) | S11 typ (dB) | S11 slow_hot (dB) | NF typ (dB) | NF slow_hot (dB) | Gain typ (dB) |
|---|---|---|---|---|---|---|
| 0 | 5.26 | -12.9 | -13.5 | 8.31 | 9.39 | 11.12 |
| 5 | 4.44 | -17.2 | -19.4 | 8.35 | 9.52 | 11.62 |
| 6.5 | 4.02 | -20.4 | -21.7 | 8.45 | 9.70 | 11.87 |
| 8 (design) | 3.60 | -22.1 | -19.0 | 8.63 | 9.99 | 12.12 |
| 9.5 | 3.20 | -19.2 | -15.3 | 8.90 | 10.38 | 12.33 |
| 11 | 2.84 | -15.7 | -12.5 | 9.25 | 10.87 | 12.51 |

Without Cex, gm Ls / Ct sets too high an input resistance and Lg grows to 5.3 nH with its loss, and S11 is -12.9 dB. The RF stage's own noise factor is least near 5 um (2.08 at typ against 2.21 at 8 um). The total NF estimate still falls toward zero Cex, because the IF side dominates it and its part grows with Cex (2.44 to 3.46 of the noise factor at typ). 8 um was kept for the best match at typ and 1.0 dB more gain than without Cex. 6.5 um would match the two corners more evenly and give 0.2 to 0.3 dB less NF for 0.25 dB less gain.

## Verilog-A model

model/thetamix.va has the ports of the thetamix subcircuit. Each side holds a series R, L and C input network, a transconductor i = gm v - g3 v^3 on the voltage across that C, a t node of g_node and C_t against a switch pair that follows a square law from its sources and never carries negative current, switching by tanh(a_lo v_lo / v_k), switches that leave saturation as their drains near their sources, loads with the buffer's input behind its coupling, and the buffer's gain, cubic, coupling and output pole. `make model` compiles it with OpenVAF into build/model/thetamix.osdi.

The model bench fits it once at each corner from block benches on the extracted blocks (meas/model.py), write the .model card into the run folder and run it there:

| Parameter | Block bench |
|---|---|
| r_in, l_in, c_in | sparam: the differential input impedance and its slope at 5.4 GHz |
| gm | fit_tnode: test currents at t and at the outputs with the LO running, and the RF current at t over the pin voltage |
| g_node, c_t, g_sw | fit_tnode: the t node's admittance and the switch pairs' share with the LO running |
| g3 | fit_gm: DC sweep of M1's gate at its operating point, scaled to the voltage across c_in |
| i_sw, v_t0, v_k, v_dsat, v_if0 | fit_op: operating point, with a switch finger probe for gm/id and VDSAT |
| r_lo, c_lo, a_lo | fit_op: .ac of the LO input at 5.1 GHz |
| r_load, c_out, g_in, a_buf, f_hp, f_lp | fit_buffer: .ac of the outputs with the LO gates held at the plateau, the level from the mixer's own IF in fit_tnode |
| k3_buf | fit_follower: DC sweep of the followers' gates |

## Planned faults

| Fault | Slip | Caught by |
|---|---|---|
| servo_inputs_swapped | the servo amplifier's inputs swapped in the bias block's netlist, from which layout/bias.py draws every gate, rebuilt with make layout | servo_stability at every corner (the loop's sign reads negative, -180 degrees at every corner on the extracted blocks); servo_startup fails too |
| crossed_lo_layout | the LO of one switch pair crossed in the layout script | lvs in signoff/core.toml |
| cex_decade_slip | both Cex 80 um wide instead of 8 um, in the netlist from which the layout script draws them | s11 (-1.73 to -2.39 dB over the corners); the model's fitted c_in moved from 0.26 to 0.72 pF under it on an earlier drawing |
| bleed_pullup_on_enb | the bleed-gate pull-up driven from the inverter's output instead of en, so the bleed is off while the mixer is on; drawn as netlisted, as servo_inputs_swapped | conversion_typ (4.88 dB) |
| servo_pair_crossed_layout | the servo input pair's drains crossed in layout/bias.py | lvs in signoff/bias.toml |
| feed_stack_slip_layout | the via stack of a buffer gate resistor drawn on its lower head instead of its upper one in layout/ifbuf.py | lvs in signoff/ifbuf.toml |
