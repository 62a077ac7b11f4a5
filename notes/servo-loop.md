# Servo loop with the LO running

The switch-current servo senses the load common mode through two 20 kohm rppd strips (cm), compares it in an nmos pair with the reference string's foot (ref), and drives the bleed gates (vbld) from a current-mirror output into 3.8 pF. Its loop gain with the LO at rest comes from .ac. With the LO running only a transient can give it, so a small test tone is injected in series at a point of the loop and the tones on both sides of the injection are read.

## Method

A copy of the bias block (written by meas/servo_loop.py patch under the run folder) parts the servo amplifier's input gate (cm_amp) from the sense node (cm) and brings both out. The benches put a source in series between them. The cm side is driven through the 10 kohm of the sense network, and the cm_amp side is the gate of a 4 by 0.5 um device, a few femtofarads and so megohms at these frequencies. The driving impedance is therefore far below the driven one, and the voltage ratio is the loop gain, T = -v(cm)/v(cm_amp).

The record can only be taken on the schematic. The patch rewrites the line of the servo amplifier's input device (xmsa) in a copy of cells/bias.spice, and an extracted bias block has no such line to part. Once the mixer's configuration simulates the bias block from its layout, this record still runs the schematic bias block, and the drawn block's servo loop is not covered by it.

benches/servo_loop.sp runs a transient with a 5 mV sine at the test frequency, from the operating point with the LO at rest, then the LO drive of benches/lo_drive.inc from t = 0. After 250 ns of settling it reads both tones with meas/tone.py over the whole periods of the test tone that fit between the end of settling and the end of the run, at least 200 ns. Every test frequency is 5.1 GHz divided by a whole number, so the window also holds whole LO periods and the LO's products fall out of the reading. Each corner has its own tones, placed from that corner's .ac run so that they bracket its unity-gain frequency at cm. The same bench with lo_amp = 0 runs the LO at rest at the same tones, and benches/servo_loop_ac.sp gives .ac with the same injection, which checks the transient reading. The unity-gain frequency and the phase there are interpolated between the tones, linear in log f, so the difference between the .ac column and the transient with the LO at rest is the error of the interpolation. The phase margin is 180 degrees plus the loop's phase at unity gain.

benches/stability.sp breaks the loop at vbld instead. There the amplifier's output is loaded by its own 3.8 pF only, while the bleed gates' capacitance hangs on the driven side of the break, so that bench reads the same DC loop gain but a higher unity-gain frequency than the injection at cm.

Every run is on the schematic of every block (signoff sim --schematic), made by `make servo-loop` into build/servo-loop. When the notes were written, the cells were those of commit c9fa2d0.

## Results

Unity-gain frequency and phase margin at each corner, on the schematic. The last column is the transient with the LO running against the transient with the LO at rest.

| Corner | Stability bench (vbld break, LO at rest) | .ac at cm (LO at rest) | Transient at cm, LO at rest | Transient at cm, LO running | LO running against rest |
|---|---|---|---|---|---|
| typ | 21.14 MHz, 78.8 deg | 20.27 MHz, 78.9 deg | 20.17 MHz, 78.5 deg | 19.51 MHz, 78.7 deg | -3.2 %, +0.2 deg |
| slow_hot | 10.31 MHz, 84.6 deg | 9.98 MHz, 84.9 deg | 9.98 MHz, 84.9 deg | 9.81 MHz, 84.7 deg | -1.7 %, -0.1 deg |
| slow_cold | 17.42 MHz, 80.7 deg | 16.79 MHz, 80.8 deg | 16.74 MHz, 80.6 deg | 16.49 MHz, 80.4 deg | -1.5 %, -0.1 deg |
| fast_cold | 34.60 MHz, 74.4 deg | 32.68 MHz, 74.4 deg | 32.64 MHz, 74.3 deg | 31.21 MHz, 74.6 deg | -4.4 %, +0.4 deg |
| fast_hot | 17.72 MHz, 79.8 deg | 16.97 MHz, 80.2 deg | 16.92 MHz, 80.0 deg | 16.41 MHz, 80.1 deg | -3.0 %, +0.0 deg |

Over the 5 corners read with the LO both at rest and running, the running LO moves the unity-gain frequency by -4.4 to -1.5 % and the phase margin by -0.1 to +0.4 degrees.

DC loop gain of the two .ac benches, and the test tones of each corner.

| Corner | DC loop gain, stability bench (dB) | DC loop gain, .ac at cm (dB) | Test tones (MHz) |
|---|---|---|---|
| typ | 32.9 | 32.9 | 15, 30, 60 |
| slow_hot | 27.6 | 27.6 | 5, 10, 20 |
| slow_cold | 31.9 | 31.9 | 10, 20, 40.8 |
| fast_cold | 35.8 | 35.8 | 17, 34, 68 |
| fast_hot | 30.5 | 30.5 | 10, 20, 40.8 |

## Tones

Loop gain (dB) and phase (deg) at each test tone, against .ac at cm at the same frequency. Driven is the tone's amplitude at the amplifier's gate.

| Corner | LO | Tone (MHz) | Periods read | Driven (mV) | Gain (dB) | Phase (deg) | .ac gain (dB) | .ac phase (deg) |
|---|---|---|---|---|---|---|---|---|
| typ | rest | 15.000 | 3 | 3.15 | 2.80 | -98.10 | 2.80 | -98.10 |
| typ | rest | 30.000 | 6 | 4.86 | -3.76 | -106.13 | -3.76 | -106.13 |
| typ | rest | 60.000 | 12 | 5.68 | -11.11 | -122.88 | -11.11 | -122.89 |
| typ | running | 15.000 | 3 | 3.23 | 2.50 | -98.34 | 2.80 | -98.10 |
| typ | running | 30.000 | 6 | 4.90 | -4.08 | -106.19 | -3.76 | -106.13 |
| typ | running | 60.000 | 12 | 5.66 | -11.48 | -122.93 | -11.11 | -122.89 |
| slow_hot | rest | 5.000 | 1 | 2.19 | 6.22 | -89.66 | 6.22 | -89.66 |
| slow_hot | rest | 10.000 | 2 | 3.71 | -0.02 | -95.15 | -0.02 | -95.15 |
| slow_hot | rest | 20.000 | 4 | 4.93 | -6.46 | -101.93 | -6.45 | -101.93 |
| slow_hot | running | 5.000 | 1 | 2.22 | 6.11 | -89.95 | 6.22 | -89.66 |
| slow_hot | running | 10.000 | 2 | 3.75 | -0.17 | -95.41 | -0.02 | -95.15 |
| slow_hot | running | 20.000 | 4 | 4.95 | -6.63 | -102.09 | -6.45 | -101.93 |
| slow_cold | rest | 10.000 | 2 | 2.60 | 4.76 | -94.78 | 4.76 | -94.78 |
| slow_cold | rest | 20.000 | 4 | 4.28 | -1.65 | -101.03 | -1.65 | -101.03 |
| slow_cold | rest | 40.800 | 9 | 5.40 | -8.75 | -112.18 | -8.75 | -112.19 |
| slow_cold | running | 10.000 | 2 | 2.63 | 4.64 | -95.15 | 4.76 | -94.78 |
| slow_cold | running | 20.000 | 4 | 4.31 | -1.79 | -101.25 | -1.65 | -101.03 |
| slow_cold | running | 40.800 | 9 | 5.40 | -8.90 | -112.35 | -8.75 | -112.19 |
| fast_cold | rest | 17.000 | 4 | 2.35 | 6.16 | -98.38 | 6.16 | -98.38 |
| fast_cold | rest | 34.000 | 7 | 4.25 | -0.39 | -106.18 | -0.39 | -106.19 |
| fast_cold | rest | 68.000 | 14 | 5.82 | -7.51 | -121.36 | -7.51 | -121.38 |
| fast_cold | running | 17.000 | 4 | 2.45 | 5.75 | -98.61 | 6.16 | -98.38 |
| fast_cold | running | 34.000 | 7 | 4.35 | -0.81 | -106.30 | -0.39 | -106.19 |
| fast_cold | running | 68.000 | 14 | 5.80 | -7.96 | -121.50 | -7.51 | -121.38 |
| fast_hot | rest | 10.000 | 2 | 2.57 | 4.87 | -94.84 | 4.87 | -94.84 |
| fast_hot | rest | 20.000 | 4 | 4.28 | -1.55 | -101.62 | -1.55 | -101.62 |
| fast_hot | rest | 40.800 | 9 | 5.46 | -8.61 | -113.65 | -8.61 | -113.66 |
| fast_hot | running | 10.000 | 2 | 2.64 | 4.60 | -95.19 | 4.87 | -94.84 |
| fast_hot | running | 20.000 | 4 | 4.35 | -1.84 | -101.83 | -1.55 | -101.62 |
| fast_hot | running | 40.800 | 9 | 5.46 | -8.92 | -113.80 | -8.61 | -113.66 |

## Processor time

Each run is one ngspice thread, timed from its deck to the last line of its log.
The 15 runs with the LO running took 61.3 minutes in all, from 202 to 329 s a run, for 450 to 485 ns of transient.
The 15 runs with the LO at rest took 7.0 minutes in all, from 21 to 46 s a run, for 450 to 485 ns of transient.
