# ngspice facts met on the benches

- After `alterparam` and `reset`, the kit's OSDI transistor currents (`@n....[ids]`) read zero or stale values in a transient. The compression bench therefore probes the switch pairs in its first run (-20 dBm) and runs -40 dBm after the reset.
- `wrs2p` needs a vector named rbase (the port resistance) after `sp`, or it stops with "No Rbase vector given".
- Per-device noise vectors appear only when `noise` has its points-per-summary argument. They are in V/sqrt(Hz). The PSP model has two noise parts both called flicker, so a noise plot repeats names; meas/rawfile.py numbers the repeats.
- A `noise` sweep of one point gives scalars, and no integrated plot.
- `@n....[cjosbot]` and `[cjosbotd]` give the zero-bias junction capacitances of the kit's transistors; with no as or ad given, M1 has 18.2 and 16.8 fF (`make devices`).
- rppd makes the full 4kTR noise (ratio 1.0007) and has a temperature coefficient of 62 ppm/K at 1 mA (`make devices`).
- A `save` list set before a transient also holds for a later `ac` or `noise` in the same deck, and `noise` then stops with "no data saved for Noise analysis". The noise bench runs its .ac and .noise analyses before it sets the transient's save list.
- signoff runs a post command through bash, so vector names with parentheses and glob patterns in its arguments must be quoted.
- A vector made by `let` from device quantities is written to the raw file with `dims=1` beside its type; meas/rawfile.py reads that as an ordinary vector.
