# IF noise of the follower bias resistors

Failure: the first noise run at typ gave 8.9 dB, and 30% of the IF-side noise came from the two 6.7 kohm follower bias resistors (noise bench, schematic, per-device contributions at 300 MHz).

Cause: with a 2 ns coupling the 0.3 pF capacitor is 1.8 kohm at 300 MHz, so a large part of each resistor's noise reaches the follower gate.

Fix: 0.5 pF with 6 kohm (about 3 ns). The resistor's part falls by half, the gain rises by 0.35 dB, and the figure at typ is 8.5 dB. The offset and conversion windows start at 20 ns, more than six time constants after the start.
