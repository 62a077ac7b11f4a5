# Servo loop with the LO running

The switch-current servo senses the load common mode through two 20 kohm rppd strips (cm), compares it in an nmos pair with the reference string's foot (ref), and drives the bleed gates (vbld) from a current-mirror output into 3.8 pF. Its loop gain with the LO at rest comes from .ac. With the LO running only a transient can give it, so a small test tone is injected in series at a point of the loop and the tones on both sides of the injection are read.

## Method

A copy of the bias block (written by meas/servo_loop.py patch under the run folder) parts the servo amplifier's input gate (cm_amp) from the sense node (cm) and brings both out. The benches put a source in series between them. The cm side is driven through the 10 kohm of the sense network, and the cm_amp side is the gate of a 4 by 0.5 um device, a few femtofarads and so megohms at these frequencies. The driving impedance is therefore far below the driven one, and the voltage ratio is the loop gain, T = -v(cm)/v(cm_amp).

benches/servo_loop.sp runs a transient with a 5 mV sine at the test frequency, from the operating point with the LO at rest, then the LO drive of benches/lo_drive.inc from t = 0. After 250 ns of settling it reads both tones with meas/tone.py over the whole periods of the test tone that fit between the end of settling and the end of the run, about 200 ns. Every test frequency is 5.1 GHz divided by a whole number, so the window also holds whole LO periods and the LO's products fall out of the reading. The same bench with lo_amp = 0 runs the LO at rest at the same tones, and benches/servo_loop_ac.sp gives .ac with the same injection, which checks the transient reading. The unity-gain frequency and the phase there are interpolated between the tones, linear in log f, so the difference between the .ac column and the transient with the LO at rest is the error of the interpolation. The phase margin is 180 degrees plus the loop's phase at unity gain.

benches/stability.sp breaks the loop at vbld instead. There the amplifier's output is loaded by its own 3.8 pF only, while the bleed gates' capacitance hangs on the driven side of the break, so that bench reads the same DC loop gain but a higher unity-gain frequency than the injection at cm.

Every run is on the schematic of every block (signoff sim --schematic), made by `make servo-loop` into build/work/wiring/servo-loop. When the notes were written, the cells were those of commit e438eb2 with changes not yet committed in cells/bias.spice, cells/bleed.spice, cells/gm.spice.

## Results

Unity-gain frequency in MHz and phase margin in degrees, on the schematic.

| Corner | stability bench (vbld break, LO at rest) | .ac at cm (LO at rest) | transient at cm, LO at rest | transient at cm, LO running |
|---|---|---|---|---|
| slow_hot | 9.68 MHz, 85.6 deg | 9.07 MHz, 86.1 deg | 9.06 MHz, 86.1 deg | 9.11 MHz, 85.9 deg |
| fast_cold | 33.58 MHz, 74.9 deg | 30.44 MHz, 75.7 deg | 30.34 MHz, 75.4 deg | 29.63 MHz, 75.6 deg |

At slow_hot the running LO moves the unity-gain frequency by +0.6 % and the phase margin by -0.2 degrees against the LO at rest.
At fast_cold the running LO moves the unity-gain frequency by -2.3 % and the phase margin by +0.2 degrees against the LO at rest.

The DC loop gain at slow_hot is 27.1 dB from the stability bench and 27.1 dB from .ac at cm.
The DC loop gain at fast_cold is 35.3 dB from the stability bench and 35.3 dB from .ac at cm.

## Tones

Loop gain (dB) and phase (deg) at each test tone, against .ac at cm at the same frequency. Driven is the tone's amplitude at the amplifier's gate.

| Corner | LO | Tone (MHz) | Periods read | Driven (mV) | Gain (dB) | Phase (deg) | .ac gain (dB) | .ac phase (deg) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | rest | 5.000 | 1 | 2.37 | 5.30 | -89.25 | 5.30 | -89.25 |
| slow_hot | rest | 10.000 | 2 | 3.87 | -0.89 | -94.66 | -0.88 | -94.66 |
| slow_hot | rest | 20.000 | 4 | 4.97 | -7.32 | -101.60 | -7.32 | -101.60 |
| slow_hot | running | 5.000 | 1 | 2.36 | 5.37 | -89.39 | 5.30 | -89.25 |
| slow_hot | running | 10.000 | 2 | 3.86 | -0.83 | -94.78 | -0.88 | -94.66 |
| slow_hot | running | 20.000 | 4 | 4.97 | -7.27 | -101.66 | -7.32 | -101.60 |
| fast_cold | rest | 17.000 | 4 | 2.50 | 5.45 | -97.82 | 5.45 | -97.82 |
| fast_cold | rest | 34.000 | 7 | 4.39 | -1.07 | -105.93 | -1.07 | -105.93 |
| fast_cold | rest | 68.000 | 14 | 5.80 | -8.29 | -121.72 | -8.29 | -121.74 |
| fast_cold | running | 17.000 | 4 | 2.55 | 5.24 | -97.97 | 5.45 | -97.82 |
| fast_cold | running | 34.000 | 7 | 4.44 | -1.30 | -106.01 | -1.07 | -105.93 |
| fast_cold | running | 68.000 | 14 | 5.79 | -8.53 | -121.85 | -8.29 | -121.74 |

## Processor time

Each run is one ngspice thread. The 6 runs with the LO running took 26.4 minutes in all, from 244 to 280 s a run (wall time from the deck to the last line of its log, for about 450 ns of transient).
The 6 runs with the LO at rest took 3.3 minutes in all.
