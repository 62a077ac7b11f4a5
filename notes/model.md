# Fitting the Verilog-A model

The model (model/thetamix.va) is fitted at each corner by `python3 -m meas.model` from six block benches on the extracted core: fit_op (operating point, LO input at 5.1 GHz), sparam (input network), fit_tnode (the t node and the transconductor with the LO running), fit_gm (large-signal sweep of M1), fit_buffer (.ac of the loads and the buffer) and fit_follower (large-signal sweep of the followers). The figures below come from `signoff sim` on a scratch configuration holding the model_gain and model_iip3 benches of signoff/thetamix.toml, on 2026-12-23.

## Gain agreement at typ

Each attempt was judged by model_gain at typ (transistors 11.21 dB, extracted core). A small script compared the two runs node by node (RF pins, t, outputs and IF), which located each error.

| Attempt | Change | Model less transistors |
|---|---|---|
| 1 | t node from .ac at balance, load from the .ac at the outputs at balance | +0.97 dB |
| 2 | load from the .ac with the LO gates held 0.2 V apart, switch current from the DC drop over that load | +1.46 dB |
| 3 | t node and switch share from test currents in a transient with the LO running | +1.15 dB |
| 4 | transconductance referred to the pin voltage with the LO running, since the input impedance then differs from the static one (the pins read 0.6 dB higher) | +0.55 dB |
| 5 | the model's t node keeps the whole measured admittance | +0.33 dB |
| 6 | the buffer's level from the mixer's own IF (the 225 MHz product of a test current at t) instead of an IF injected at the outputs | +0.01 dB |

Attempt 6 is the one built. The buffer passes an IF that the quad makes 0.3 dB lower than an IF injected at the outputs, because the followers also mix the outputs' sidebands about twice the LO with the outputs' ripple there. Over the five corners the model then lies within -0.14 to +0.08 dB of the transistors.

## IIP3

The figures of this section were taken on the core's first drawing (M1 in 18 fingers of 5 um, Lg 3.6 nH), with the core alone extracted. The model's IIP3 is higher than the transistors' two-tone (notes/twotone.md). At typ it reads -6.2 dBm against -8.8 dBm, and at slow_cold -8.3 dBm against -9.1 dBm. A transistor two-tone at typ with the inner nodes saved, set beside the model's at -30 dBm a tone, shows where the products arise. The figures give the worse product below the tones (dBc) at each node.

| Node | Transistors | Model |
|---|---|---|
| t (5.39 and 5.42 GHz) | 49.3 | 52.4 |
| outputs (290 and 320 MHz) | 43.8 | 47.9 |
| IF | 42.4 | 47.9 |

Three parts are missing from the model. The gate-source voltage of the transistors already carries products 55 dBc down, which the model's linear input network cannot carry. Their path (the source inductor, or Cgd from the t node) was not traced. The quad adds 5.5 dB in the transistors and 4.5 dB in the model. The buffer adds 1.4 dB in the transistors and nothing in the first model.

A static cubic of the followers was added as a further attempt (fit_follower, k3_buf). It moved the model's IIP3 at typ only from -6.08 to -6.21 dBm, so the buffer's share comes from its mixing with the LO ripple and not from its static curve. The cubic stays in the model because it is measured. The model's IIP3 therefore reads 2.6 dB optimistic at typ and 0.8 dB at slow_cold, and its compression at -20 dBm is 0.36 dB against the transistors' 0.64 dB. Both rows that the model carries hold with margin: -12 dBm against -8.3 dBm at worst for the model and -9.1 dBm for the transistors.

## Under the Cex slip

With tests/faults/cex_decade_slip.patch applied to a copy (Cex 80 um wide, drawn as netlisted), the fit moves as the circuit does, and the transistors' S11 at 5.4 GHz is -1.7 dB at typ and -1.5 dB at slow_cold.

| Parameter | typ | typ, Cex slip | slow_cold | slow_cold, Cex slip |
|---|---|---|---|---|
| r_in (ohm) | 49.2 | 22.0 | 46.2 | 20.8 |
| l_in (nH) | 3.70 | 3.95 | 3.72 | 3.96 |
| c_in (pF) | 0.260 | 0.716 | 0.268 | 0.777 |
| gm (mS) | 27.2 | 18.6 | 25.3 | 17.2 |
| Model gain (dB) | 11.23 | -4.56 | 11.45 | -5.20 |
| Transistor gain (dB) | 11.21 | -3.95 | 11.50 | -4.63 |

The model still follows the transistors within 0.61 dB under the fault, so model_agreement alone would not catch it. The s11 row does.
