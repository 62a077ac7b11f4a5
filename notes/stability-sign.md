# Stability bench blind to the loop's sign

The stability bench broke the servo loop at vbld and printed 180 degrees plus the loop's phase at its unity-gain frequency, found with `meas ... when loop_db=0`. With the servo amplifier's inputs swapped (tests/faults/servo_inputs_swapped.patch) the loop's sign flips, and the same formula read 258.65 degrees at typ, which passes servo_stability. At slow_hot and fast_cold the positive feedback latches the operating point, the loop gain never crosses unity, and the failed measure voided the run. So the swapped-input fault could only be caught by rerunning powerup at every corner, about 356,000 time points a job.

## Fix

The bench now takes the loop's sign from the real part of the loop gain at its lowest frequency (1 kHz) and measures the phase as its change from there (`cph` less its first value). A loop of the right sign starts at 0 degrees and a loop of the wrong sign at -180 degrees, and the margin is 180 degrees plus the phase at the first unity crossing. The crossing is found by a loop over the sweep in the control block, interpolated in log frequency, so no measure can fail. A loop that never crosses unity prints -180 degrees, which fails the row. The bench also prints loop_sign and unity_found, and unity_mhz only when a crossing exists.

## Figures

Extracted core, `signoff sim signoff/thetamix.toml stability --corner typ,slow_hot,slow_cold,fast_cold,fast_hot`:

| Corner | Margin (deg) | DC loop gain (dB) | Unity (MHz) |
|---|---|---|---|
| typ | 78.80 | 32.76 | 21.44 |
| slow_hot | 85.07 | 27.43 | 10.20 |
| slow_cold | 80.44 | 32.22 | 18.16 |
| fast_cold | 74.32 | 35.59 | 34.88 |
| fast_hot | 80.45 | 29.94 | 17.19 |

The margins agree with the previous formula within 0.2 degrees (it interpolated the crossing linearly in frequency). On a copy patched with the swapped inputs, the same command gave -101.24 degrees at typ (loop_sign -1, unity at 21.13 MHz) and -180 degrees at the other four corners, where the latched loop's gain is -114 to -193 dB and never crosses unity. servo_stability therefore fails at every corner, and the fault now names that row.
