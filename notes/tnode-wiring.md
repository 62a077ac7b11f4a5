# Wiring on the t nodes

Each t node's wiring is the sum of every capacitor with one plate on that net in the core's extracted netlist (Magic, capacitance only), as `signoff run signoff/core.toml` writes it. A t node may carry at most 30 fF, because the split of the RF current at t costs gain with every femtofarad.

The worse t node, t_n, carries 29.80 fF, within the 30 fF.

Made by `make tnode-wiring` from build/signoff/core/netlists/core.spice (extracted).

| Coupling to | t_p (fF) | t_n (fF) |
|---|---|---|
| s_p and s_n | 10.14 | 10.16 |
| vdd | 6.34 | 6.79 |
| out_p and out_n | 6.76 | 6.27 |
| vss | 2.28 | 2.97 |
| vbld | 1.49 | 1.30 |
| g_p and g_n | 1.17 | 1.18 |
| lg_p and lg_n | 1.06 | 0.65 |
| the other t | 0.46 | 0.46 |
| other nets | 0.00 | 0.03 |
| Total | 29.71 | 29.80 |
