# Wiring on the t nodes

Each t node's wiring is the sum of every capacitor with one plate on that net in the core's extracted netlist (Magic, capacitance only), as `signoff run signoff/core.toml` writes it. A t node may carry at most 30 fF, because the split of the RF current at t costs gain with every femtofarad.

The worse t node, t_p, carries 29.69 fF, within the 30 fF.

Made by `make tnode-wiring` from build/signoff/core/netlists/core.spice (extracted).

| Coupling to | t_p (fF) | t_n (fF) |
|---|---|---|
| s_p and s_n | 10.16 | 10.18 |
| out_p and out_n | 6.79 | 6.30 |
| vdd | 4.96 | 5.44 |
| vss | 2.94 | 3.54 |
| g_p and g_n | 1.96 | 1.99 |
| vbld | 1.19 | 0.82 |
| lg_p and lg_n | 1.08 | 0.67 |
| the other t | 0.61 | 0.61 |
| other nets | 0.00 | 0.04 |
| Total | 29.69 | 29.58 |
