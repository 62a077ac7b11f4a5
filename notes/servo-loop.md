# Servo loop with the LO running

The switch-current servo senses the load common mode through two 20 kohm rppd strips (cm), compares it in an nmos pair with the reference string's foot (ref), and drives the bleed gates (vbld) from a current-mirror output into 3.8 pF. Its loop gain with the LO at rest comes from .ac. With the LO running only a transient can give it, so a small test tone is injected in series at a point of the loop and the tones on both sides of the injection are read.

## Method

A copy of the bias block (written by meas/servo_loop.py patch under the run folder) parts the servo amplifier's input gate (cm_amp) from the sense node (cm) and brings both out. The benches put a source in series between them. The cm side is driven through the 10 kohm of the sense network, and the cm_amp side is the gate of a 4 by 0.5 um device, a few femtofarads and so megohms at these frequencies. The driving impedance is therefore far below the driven one, and the voltage ratio is the loop gain, T = -v(cm)/v(cm_amp).

The record can only be taken on the schematic. The patch rewrites the line of the servo amplifier's input device (xmsa) in a copy of cells/bias.spice, and an extracted bias block has no such line to part. Once the mixer's configuration simulates the bias block from its layout, this record still runs the schematic bias block, and the drawn block's servo loop is not covered by it.

benches/servo_loop.sp runs a transient with a 5 mV sine at the test frequency, from the operating point with the LO at rest, then the LO drive of benches/lo_drive.inc from t = 0. After 250 ns of settling it reads both tones with meas/tone.py over the whole periods of the test tone that fit between the end of settling and the end of the run, at least 200 ns. Every test frequency is 5.1 GHz divided by a whole number, so the window also holds whole LO periods and the LO's products fall out of the reading. Each corner has its own tones, placed from that corner's .ac run so that they bracket its unity-gain frequency at cm. The same bench with lo_amp = 0 runs the LO at rest at the same tones, and benches/servo_loop_ac.sp gives .ac with the same injection, which checks the transient reading. The unity-gain frequency and the phase there are interpolated between the tones, linear in log f, so the difference between the .ac column and the transient with the LO at rest is the error of the interpolation. The phase margin is 180 degrees plus the loop's phase at unity gain.

benches/stability.sp breaks the loop at vbld instead. There the amplifier's output is loaded by its own 3.8 pF only, while the bleed gates' capacitance hangs on the driven side of the break, so that bench reads the same DC loop gain but a higher unity-gain frequency than the injection at cm.

Every run is on the schematic of every block (signoff sim --schematic), made by `make servo-loop` into build/servo-loop. When the notes were written, the cells were those of commit 532ceaf.

## Results

Unity-gain frequency and phase margin at each corner, on the schematic. The last column is the transient with the LO running against the transient with the LO at rest.

| Corner | Stability bench (vbld break, LO at rest) | .ac at cm (LO at rest) | Transient at cm, LO at rest | Transient at cm, LO running | LO running against rest |
|---|---|---|---|---|---|
| typ | 21.30 MHz, 78.6 deg | 20.40 MHz, 78.8 deg | 20.29 MHz, 78.4 deg | 19.62 MHz, 78.5 deg | -3.3 %, +0.2 deg |
| slow_hot | 10.14 MHz, 84.8 deg | 9.82 MHz, 85.0 deg | 9.81 MHz, 85.0 deg | 9.66 MHz, 84.9 deg | -1.5 %, -0.1 deg |
| slow_cold | 17.63 MHz, 80.5 deg | 16.98 MHz, 80.6 deg | 16.92 MHz, 80.5 deg | 16.68 MHz, 80.3 deg | -1.4 %, -0.2 deg |
| fast_cold | 34.92 MHz, 74.1 deg | 32.94 MHz, 74.2 deg | 32.90 MHz, 74.1 deg | 31.54 MHz, 74.4 deg | -4.1 %, +0.3 deg |
| fast_hot | 17.64 MHz, 79.8 deg | 16.88 MHz, 80.3 deg | 16.83 MHz, 80.1 deg | 16.33 MHz, 80.1 deg | -2.9 %, +0.1 deg |

Over the 5 corners read with the LO both at rest and running, the running LO moves the unity-gain frequency by -4.1 to -1.4 % and the phase margin by -0.2 to +0.3 degrees.

DC loop gain of the two .ac benches, and the test tones of each corner.

| Corner | DC loop gain, stability bench (dB) | DC loop gain, .ac at cm (dB) | Test tones (MHz) |
|---|---|---|---|
| typ | 32.9 | 32.9 | 15, 30, 60 |
| slow_hot | 27.4 | 27.4 | 5, 10, 20 |
| slow_cold | 32.0 | 32.0 | 10, 20, 40.8 |
| fast_cold | 35.8 | 35.8 | 17, 34, 68 |
| fast_hot | 30.5 | 30.5 | 10, 20, 40.8 |

## Tones

Loop gain (dB) and phase (deg) at each test tone, against .ac at cm at the same frequency. Driven is the tone's amplitude at the amplifier's gate.

| Corner | LO | Tone (MHz) | Periods read | Driven (mV) | Gain (dB) | Phase (deg) | .ac gain (dB) | .ac phase (deg) |
|---|---|---|---|---|---|---|---|---|
| typ | rest | 15.000 | 3 | 3.14 | 2.87 | -98.13 | 2.87 | -98.13 |
| typ | rest | 30.000 | 6 | 4.85 | -3.71 | -106.20 | -3.71 | -106.21 |
| typ | rest | 60.000 | 12 | 5.69 | -11.12 | -123.23 | -11.12 | -123.24 |
| typ | running | 15.000 | 3 | 3.22 | 2.56 | -98.40 | 2.87 | -98.13 |
| typ | running | 30.000 | 6 | 4.90 | -4.05 | -106.35 | -3.71 | -106.21 |
| typ | running | 60.000 | 12 | 5.66 | -11.53 | -123.29 | -11.12 | -123.24 |
| slow_hot | rest | 5.000 | 1 | 2.22 | 6.07 | -89.62 | 6.07 | -89.63 |
| slow_hot | rest | 10.000 | 2 | 3.74 | -0.17 | -95.12 | -0.17 | -95.12 |
| slow_hot | rest | 20.000 | 4 | 4.94 | -6.63 | -101.91 | -6.63 | -101.91 |
| slow_hot | running | 5.000 | 1 | 2.25 | 5.97 | -89.92 | 6.07 | -89.63 |
| slow_hot | running | 10.000 | 2 | 3.78 | -0.31 | -95.38 | -0.17 | -95.12 |
| slow_hot | running | 20.000 | 4 | 4.96 | -6.79 | -102.07 | -6.63 | -101.91 |
| slow_cold | rest | 10.000 | 2 | 2.57 | 4.87 | -94.78 | 4.87 | -94.78 |
| slow_cold | rest | 20.000 | 4 | 4.26 | -1.55 | -101.06 | -1.55 | -101.06 |
| slow_cold | rest | 40.800 | 9 | 5.40 | -8.68 | -112.32 | -8.68 | -112.33 |
| slow_cold | running | 10.000 | 2 | 2.61 | 4.75 | -95.17 | 4.87 | -94.78 |
| slow_cold | running | 20.000 | 4 | 4.30 | -1.69 | -101.31 | -1.55 | -101.06 |
| slow_cold | running | 40.800 | 9 | 5.41 | -8.84 | -112.45 | -8.68 | -112.33 |
| fast_cold | rest | 17.000 | 4 | 2.33 | 6.24 | -98.41 | 6.24 | -98.41 |
| fast_cold | rest | 34.000 | 7 | 4.24 | -0.31 | -106.25 | -0.31 | -106.26 |
| fast_cold | rest | 68.000 | 14 | 5.83 | -7.48 | -121.59 | -7.47 | -121.61 |
| fast_cold | running | 17.000 | 4 | 2.42 | 5.86 | -98.68 | 6.24 | -98.41 |
| fast_cold | running | 34.000 | 7 | 4.34 | -0.71 | -106.45 | -0.31 | -106.26 |
| fast_cold | running | 68.000 | 14 | 5.83 | -7.92 | -121.92 | -7.47 | -121.61 |
| fast_hot | rest | 10.000 | 2 | 2.58 | 4.83 | -94.84 | 4.83 | -94.84 |
| fast_hot | rest | 20.000 | 4 | 4.29 | -1.60 | -101.64 | -1.60 | -101.64 |
| fast_hot | rest | 40.800 | 9 | 5.46 | -8.70 | -113.78 | -8.70 | -113.80 |
| fast_hot | running | 10.000 | 2 | 2.65 | 4.56 | -95.15 | 4.83 | -94.84 |
| fast_hot | running | 20.000 | 4 | 4.35 | -1.88 | -101.82 | -1.60 | -101.64 |
| fast_hot | running | 40.800 | 9 | 5.46 | -9.00 | -113.92 | -8.70 | -113.80 |

## Processor time

Each run is one ngspice thread, timed from its deck to the last line of its log.
The 15 runs with the LO running took 57.4 minutes in all, from 214 to 244 s a run, for 450 to 485 ns of transient.
The 15 runs with the LO at rest took 6.4 minutes in all, from 21 to 31 s a run, for 450 to 485 ns of transient.
