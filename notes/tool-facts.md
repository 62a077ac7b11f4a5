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
- The extracted core holds one device a finger, renamed X0, X1 and so on, so a deck can no longer read `@n.xdut.xcore.xgm.xm1...` on it, and the run stops with "no such device or model name". Its nets keep their names (`v(xdut.xcore.t_p)`), and a top-level element may name them. The conversion and compression benches therefore read VDSAT and the switch currents from one-finger probes in the deck, held by E sources at the real devices' terminal voltages. On the schematic the probe gives the device's own margin to 0.01 mV. A probe draws its own mismatch, so the pair-current records over mismatch use the schematic (benches/pairs.sp with --schematic).
- The noise bench named the transconductor and bleed devices to leave them out of the IF-band noise; on the extracted core the pattern matches nothing and the post script stops. At balance those devices give no IF output noise (the NF at typ on the schematic is 8.70 dB with and without them), so only the source, Lg and Ls are named now.
- The powerup run with the LO running took 350 s a corner on the extracted core at reltol 1e-4, about 90 steps an LO period over 320 ns. A larger print step changes nothing, and reltol 1e-3 for that run alone takes 134 s and moves the drop error at typ from 2.21 to 2.17%.
- With lo_amp set to zero the LO's pwl sources still force a time step at every breakpoint, every 50 ps, so the powerup bench's 3 us run with the LO at rest took 2 minutes instead of 3 s. The bench flattens the sources with `alter @vlo_p[pwl] = [ 0 0 1e-6 0 ]` after the reset.
- signoff's `--at NAME=...` sets only a parameter that the deck writes in braces. The conversion bench uses prf_dbm only inside the expression of vrf, so `make plots` sweeps vrf itself (the last `.param vrf` wins). `--at` of one parameter on a bench whose row has an `at` of its own also runs that row's points, unless they are named too (`--at lo_amp=0.3`).
- signoff takes a subcircuit named `inductor` under a listed cell for the kit's inductor device and drops its definition. The porting study's cell copies therefore rename it.
- The internal nodes of an OSDI device are saved as `v(nxdut#t_p)`, not `v(nxdut.t_p)`, and `op` with `print all` lists them.
- A two-tone record on the transistors is read from its second 100 ns window (120 to 220 ns): the first still holds a settling tail at about -100 dBV, which moved a product at -36 dBm a tone by 2.2 dB at slow_cold.
- The powerup run above is now cut to 280 ns at tmax 50 ps, reltol 2e-3 and trtol 30 with the LO running (about 37,000 points a corner), and the conversion, noise, compression and idle transients to 4 ps; each cut and its reference are in the run-length note.
- `option` set in a control block does not outlast `reset`, which re-loads the circuit with the deck's and the configuration's options.
- "No. of Data Rows" counts the rows saved after a transient's start time, and every analysis prints it. `rusage accept` prints "Accepted timepoints = N", counted from t = 0 and cumulative until the circuit is loaded again or reset ("Reset re-loads circuit" in the log). Every transient in a deck that CI runs is followed by it, and `make cost` reads it.
- With the LO running and reltol 1e-4, the step is set by the truncation error: a 33.3 ns conversion run took 16,867 points at tmax 4 ps and 17,012 at 8 ps. At a loose tolerance the LO's PWL corners set it instead, about 22 steps an LO period (115 points a nanosecond), whatever tmax is.

## signoff sim --schematic and command benches

`signoff sim --schematic` runs the deck benches on the cells' netlists, but a command bench that names its cells (the model bench) is handed the extracted core whenever a GDS of the core exists. In a scratch copy with a broken drawing the model bench fitted that extraction while the conversion bench ran the schematic. A schematic study is therefore made in a copy with no GDS under build/gds.
