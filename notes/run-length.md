# Transient step, window and tolerance of each bench

CI's simulation is budgeted by the accepted transient time points that the whole job writes (notes/ci-cost.md). Each transient's largest step (tmax), shortest window and loosest tolerance were chosen as the cheapest whose figure agrees with a reference run at half the step, a tighter tolerance and a longer window, within these bounds:

| Figure | Agreement with the reference |
|---|---|
| Conversion gain, model gain error | 0.05 dB |
| Noise figure estimate | 0.05 dB |
| Compression | 0.03 dB |
| Offset, each sample | 0.05 mV |
| Supply current | 0.1% |
| Drop error after power-up | 0.2 points |
| Standby current | 2% |
| Wake time | one IF period |
| Current density, each device current | 1% |
| Current density, use of the worst piece | 0.5 points |

Every figure below is from the extracted core (signoff/thetamix.toml, the drawn core with the schematic of the blocks around it), except those of the current-density bench, which runs on the schematic. The chosen runs are the benches as committed, run by `signoff sim signoff/thetamix.toml BENCH --corner ...`. The reference runs are scratch copies of the same decks with only the tran line and `option reltol` changed, run through a scratch copy of the configuration. The configuration's own tolerance is reltol 1e-4 with method gear. Points are the "Accepted timepoints" that `rusage accept` prints after each transient, from t = 0.

With the LO running, the step is set by the local truncation error, not by tmax, once tmax is 4 ps or more: a 33.3 ns conversion run took 16,867 points at 4 ps and 17,012 at 8 ps (typ, reltol 1e-4). Loosening the tolerance cuts points but moves the gain by more than the bound, so reltol stays at 1e-4 in every bench that reads a tone or a mean, except the current-density bench, which changes the integration method (section Current density).

## Conversion, noise and compression

These three benches run the same transient (-40 dBm, or -20 and -40 dBm for compression) and read the same window (meas/conversion.py, START and PERIODS).

| Setting | Chosen | Previous | Reference |
|---|---|---|---|
| tmax | 4 ps | 2 ps | 2 ps |
| reltol | 1e-4 | 1e-4 | 1e-5 |
| Stop | 23.4 ns | 33.34 ns | 33.34 ns |
| Window | one IF period from 20 ns | four IF periods from 20 ns | four IF periods from 20 ns |

Conversion gain (dB) and points of one run:

| Corner, LO amplitude | Reference | Points | Chosen | Points | Difference |
|---|---|---|---|---|---|
| typ, 0.3 V | 11.8765 | 33,842 | 11.8510 | 11,850 | -0.026 |
| slow_hot, 0.3 V | 9.9515 | 31,889 | 9.9296 | 11,140 | -0.022 |
| typ, 0.424 V | 10.9549 | 37,691 | 10.9210 | 12,857 | -0.034 |
| slow_hot, 0.424 V | 9.2834 | 37,193 | 9.2513 | 12,707 | -0.032 |

At 0.212 V no reference at reltol 1e-5 was run. Against the previous setting the chosen run reads 11.300 against 11.318 dB at typ (9,704 against 19,476 points) and 9.2511 against 9.2784 dB at slow_hot. slow_hot is the corner of least gain, and 0.424 V the LO level of least gain there.

Noise figure (the transient only refers the RF-stage noise to the IF; the .ac and .noise analyses write no time points):

| Corner | Reference | Points | Chosen | Points | Difference |
|---|---|---|---|---|---|
| typ | 8.8088 dB | 33,841 | 8.8195 dB | 11,848 | +0.011 |
| slow_hot | 10.2879 dB | 31,887 | 10.2994 dB | 11,140 | +0.012 |

Compression at typ (the only corner of its row): reference 0.6709 dB (20,795 and 33,841 points for the -20 and -40 dBm runs), chosen 0.6852 dB (7,819 and 11,851 points), a difference of +0.014 dB. The least switch-pair current at the -20 dBm crest reads 75.3 and 73.0 uA against 73.0 and 69.2 uA, since the shorter window holds fewer LO and RF phase pairs.

Cuts tried and not made (all at 4 ps unless stated):

| Cut | Figure | Against the reference | Why not |
|---|---|---|---|
| window of two IF periods from 10 ns (stop 16.7 ns) | 10.849 dB, typ, LO 0.424 V | -0.106 dB | with the LO 3 dB above nominal the gain still rises by 0.08 dB between 10 and 20 ns |
| window of one IF period from 16.67 ns (stop 20 ns) | 10.905 dB, typ, LO 0.424 V | -0.050 dB | at the bound |
| reltol 1e-3 | 11.8147 dB, typ, LO 0.3 V, four periods from 20 ns | -0.062 dB | tolerance alone uses the bound |
| reltol 1e-3 at 8 ps | 11.7219 dB, the same | -0.155 dB | |
| trtol 20 (reltol 1e-4) | 11.8270 dB, the same | -0.050 dB | at the bound before any window cut |
| trtol 50 | 11.8179 dB, the same | -0.059 dB | |
| tmax 8 ps | 11.8517 dB, 17,012 points for 33.3 ns | | no fewer points than 4 ps |

## Idle (offset and supply current)

One transient with the LO running and no RF serves the offset row (30 samples), the supply-current row and its stretch row over the same samples.

| Setting | Chosen | Previous (offset and current benches) | Reference |
|---|---|---|---|
| tmax | 4 ps | 2 ps | 2 ps |
| reltol | 1e-4 | 1e-4 | 1e-5 |
| Stop | 26.7 ns | 33.34 ns | 33.34 ns |
| Window | two IF periods from 20 ns | four IF periods from 20 ns | four IF periods from 20 ns |

At typ, the nominal run and the first three mismatch samples:

| Run | Offset, reference (mV) | Offset, chosen (mV) | Difference (mV) | Current, reference (mA) | Current, chosen (mA) | Difference | Points, reference | Points, chosen |
|---|---|---|---|---|---|---|---|---|
| nominal | -0.0381 | -0.0376 | +0.0005 | 9.12967 | 9.13647 | +0.074% | 30,273 | 12,494 |
| sample 1 | 1.6962 | 1.7005 | +0.0043 | 9.13016 | 9.13697 | +0.075% | 30,488 | 12,405 |
| sample 2 | 0.8197 | 0.8173 | -0.0024 | 9.36759 | 9.37462 | +0.075% | 30,662 | 12,393 |
| sample 3 | 0.7840 | 0.7983 | +0.0143 | 8.99427 | 9.00092 | +0.074% | 30,473 | 12,709 |

Reference: `signoff sim` of a copy of benches/idle.sp at 2 ps, reltol 1e-5 and 33.34 ns, read over four periods from 20 ns (`--corner typ --samples 3`). Chosen: `signoff sim signoff/thetamix.toml idle --corner typ --samples 3`. The supply-current rows are set at typ only, so typ is also the worst corner.

A window of one IF period from 20 ns (stop 23.4 ns, about 10,900 points) was tried and not made: it read the current 0.099 to 0.101% above the reference, at the bound. At reltol 1e-3 and 8 ps (about 5,250 points to 23.4 ns) the current read 0.084% above the reference over the same four periods before any window cut, so the tolerance was kept.

The supply current does not settle within any window that the budget allows. After the LO starts, M1's gate bias settles through its 10 kohm feeds, and a run at 2 ps and reltol 1e-4 to 50 ns shows the current still falling by about 0.03% each IF period at 45 ns, with a time constant of about 29 ns (9.1363 mA over the period from 20 ns, 9.1114 mA over the period from 43.3 ns, nominal at typ). The settled current is therefore about 0.4 to 0.5% below the figure that this bench prints, as it was below the previous benches' figure. Since the current falls, the window's mean is an upper bound of the settled current, and the supply-current rows are maxima. The bench prints the mean over the two IF periods before its window (idd_before_ma) and the ratio idd_drift_ratio, and the row supply_current_drift holds that ratio at or below 1 at typ (0.9990 in the run above), so a change that made the current rise across the window would be caught. The offset settles faster: over that 50 ns run the largest drift of a sample after 23.3 ns was 0.03 mV (sample 3, 0.788 to 0.758 mV).

## Model

The command bench `model` fits the model once at its corner and prints gain_error_db, iip3_dbm and the model's compression at -20 dBm. Its transistor-level transients are fit_tnode (the t node, the switch pairs' share and the transconductor, with the LO running) and the conversion bench. The model's own decks (model_conversion.sp and model_twotone.sp) are not counted.

| Setting | fit_tnode, chosen | fit_tnode, reference |
|---|---|---|
| tmax | 3 ps | 2 ps |
| reltol | 1e-4 | 1e-5 |
| Window | four IF periods from 20 ns (stop 33.34 ns) | the same |

The four-period window is kept because the test tones lie 75 MHz apart, which only a 13.3 ns window separates. The conversion bench inside the model bench is the cut one above.

| Corner | gain_error_db, reference | Chosen | Difference | Points, reference (fit_tnode, conversion) | Points, chosen |
|---|---|---|---|---|---|
| typ | -0.0020 | -0.0060 | -0.004 | 33,862, 33,842 | 20,255, 11,850 |
| fast_cold | -0.1863 | -0.1821 | +0.004 | 35,121, 35,072 | 20,477, 12,251 |

fast_cold has the largest gain error. Reference: the previous model_gain command on a copy of the previous commit with reltol 1e-5 set before each transient of fit_tnode.sp and conversion.sp. Chosen: `signoff sim signoff/thetamix.toml model --corner typ,fast_cold`.

On the resized core (M1 neutralized) the step went from 2 to 3 ps, because the job stood 3,114 points over its budget. The reference is the model bench with reltol 1e-5 set before each transient of fit_tnode.sp (at 2 ps) and conversion.sp, on a scratch copy of the tree; chosen and 2 ps are the same bench at reltol 1e-4, run by `signoff sim signoff/thetamix.toml model --corner typ,fast_cold` on scratch copies (the 2 ps figures are those of the CI run).

| Corner | gain_error_db, reference | 2 ps | 3 ps, chosen | Difference, 3 ps | Points of fit_tnode, reference / 2 ps / 3 ps |
|---|---|---|---|---|---|
| typ | +0.0343 | +0.0275 | +0.0413 | +0.007 | 37,070 / 20,294 to 20,976 over the corners / 18,557 |
| fast_cold | -0.1283 | -0.1438 | -0.1104 | +0.018 | 35,999 / the same / 18,002 |

Against the reference the fitted c_t moves by at most 0.1%, g_node by 0.3% and g_sw by 0.2%. The cut saves about 2,300 points a run, 11,500 over the five corners.

Cuts tried and not made: fit_tnode at 4 ps from 20 ns moved the fitted g_node and g_sw (3.657 and 8.896 mS against 3.756 and 8.718 mS at typ) and the model gain by +0.049 dB, so gain_error_db read +0.043 dB at typ against -0.021 dB at the previous setting (a difference of 0.064 dB). fit_tnode from 10 ns at 4 ps moved it by +0.11 dB.

## Wake

The wake bench runs one transient from the off state's operating point with the LO and a -40 dBm RF tone running, and en crosses half the supply 13.38 ns after the start. meas/wake.py sets the settled level from the last 10 whole IF periods and needs 100 ns of record after the point it finds, so the record must end at least 113.4 ns plus the longest wake after the start. slow_cold wakes last, in 180 ns.

Every figure in this section and the next is from the extracted core. The chosen runs are the bench as it is now, run by `signoff sim signoff/thetamix.toml wake --corner typ,slow_cold,fast_cold,slow_hot,fast_hot -j 2`. The references are a scratch copy of the previous deck with only the tran line and `option reltol` changed and `rusage accept` added, run through a scratch copy of the configuration at typ, slow_cold and fast_cold.

| Setting | Chosen | Previous | Reference |
|---|---|---|---|
| tmax | 50 ps | 10 ps (the print step, no tmax given) | 5 ps |
| reltol, set in the deck | 5e-3 | 1e-3 | 1e-4 |
| trtol | 50 | 7 | 7 |
| Stop | 313.5 ns | 513.6 ns | 513.6 ns |
| Longest wake that the record reads | 200 ns | 400 ns | 400 ns |

With the LO running and a loose tolerance, the step is set by the LO sources' breakpoints and no longer by tmax or the tolerance. Each LO period holds five PWL corners 25 to 50 ps apart. After each one the step falls to 1.6 to 4 ps and then doubles until the next, so a period takes about 22 steps whatever the tolerance, and no step of the chosen runs is longer than 27 ps. The chosen runs take 115 points a nanosecond (22.5 an LO period), against 234 at the previous setting.

Wake time (ns) and points of one run:

| Corner | Reference | Points | Chosen | Points | Difference |
|---|---|---|---|---|---|
| typ | 126.67 | 251,179 | 126.67 | 36,036 | 0 |
| slow_cold | 180.00 | 248,702 | 180.00 | 35,908 | 0 |
| fast_cold | 93.33 | 261,500 | 96.67 | 36,261 | +3.33, one IF period |
| slow_hot | | | 150.00 | 35,932 | |
| fast_hot | | | 106.67 | 36,495 | |

slow_cold is the corner where the figure is worst. At fast_cold the 28th period after the edge reads 0.516 dB below the settled level in the chosen run and 0.485 dB below it in the reference, so it falls just outside the 0.5 dB band and the wake ends one period later. The previous setting read 126.67 ns at typ in 120,305 points.

The settled IF amplitude (settled_if_mv, which no row reads) comes out low at the loose tolerance: 16.90 against 18.26 mV at typ (-0.68 dB), 17.44 against 18.89 mV at slow_cold (-0.69 dB) and 18.27 against 19.53 mV at fast_cold (-0.58 dB). The previous setting read 18.07 mV at typ. The error is common to the whole record. With each run's periods divided by its own settled level, the chosen runs and the references differ by at most 0.16 dB in every period within 3 dB of the settled level, which is why the wake time holds. The figure must not be read as a gain.

The five runs take 180,632 points, against about 599,000 at the previous setting.

Cuts tried and not made, against the references, stop 313.3 ns unless stated:

| Cut | Wake (ns) | Points | Why not |
|---|---|---|---|
| tmax 20 ps, reltol 1e-3 | 126.67 at typ | 70,583 | agrees, with twice the points |
| tmax 40 ps, reltol 2e-3 | 126.67 at typ | 59,459 | agrees, with more points |
| tmax 50 ps, reltol 5e-3, trtol 7 | 126.67 at typ | 47,979 | agrees, with more points |
| tmax 50 ps, reltol 2e-3, trtol 30 | 126.67, 180.00 and 96.67 at typ, slow_cold and fast_cold | 42,489, 42,346 and 42,869 | agrees, with 18% more points (settled level -0.41 dB at typ) |
| stop 300 ns | 126.67 and 180.00 at typ and slow_cold | about 34,500 (115 a ns) | agrees, but the longest wake it reads is 186.7 ns, two IF periods above slow_cold's |
| stop 293.3 ns | no figure at slow_cold | | 99.9 ns of record after slow_cold's wake |

The two stop cuts were not run. Instead meas/wake.py's wake_time was applied to the reference records cut at that time. The aim of about 30,000 points a run is out of reach with this LO drive. At 115 points a nanosecond the shortest record that still reads slow_cold's wake (293.4 ns) would take about 33,700 points and leave no margin.

## Power-up

The powerup bench runs two transients. The first ramps the supply in 20 ns with the LO running and reads drop_error_lo_pct, vbld_lo_v and sink_margin_lo_mv over the last 20 LO periods, and drop_drift_lo_pct against 20 periods 30 ns earlier. After a reset the second ramps the supply in 1 us with the LO at rest and reads the rest figures over the last 100 ns. drop_error_pct is the worse of the two drop errors.

The chosen runs are the bench as it is now, run by `signoff sim signoff/thetamix.toml powerup --corner typ,fast_cold,slow_cold,slow_hot,fast_hot -j 1`. The references are a scratch copy of the previous deck with only the tran lines, the windows of the means and `option reltol` changed, run through a scratch configuration at typ, fast_cold, slow_cold and slow_hot. In the reference the first transient reads its means over the last 20 LO periods before 400 ns, and the second reads them from 3.9 to 4 us.

| Setting | Chosen | Previous | Reference |
|---|---|---|---|
| tmax with the LO running | 50 ps | 10 ps | 5 ps |
| reltol and trtol with the LO running, set in the deck | 2e-3 and 30 | 1e-3 and 7 | 1e-4 and 7 |
| Stop with the LO running | 280 ns | 320 ns | 400 ns |
| tmax with the LO at rest | 10 ns | 1 ns | 0.5 ns |
| reltol with the LO at rest | 1e-4 | 1e-4 | 1e-5 |
| Stop with the LO at rest | 2 us | 3 us | 4 us |

Options set by `option` in a control block do not outlast `reset`, which re-loads the circuit with the configuration's options. In a small RC deck run by `ngspice -b`, trtol 300 cut a 100 us transient from 768 to 108 points, and after a reset the same transient took 768 points again. The LO-running run's tolerance therefore does not reach the run with the LO at rest.

Drop error (%) and points of one run (LO running plus LO at rest):

| Corner | drop_error_pct, reference | Chosen | Difference | drop_error_lo_pct, reference | Chosen | Difference | Points, reference | Points, chosen |
|---|---|---|---|---|---|---|---|---|
| typ | 2.3656 | 2.3656 | 0 | 2.1384 | 2.0323 | -0.106 | 181,782 + 8,023 | 37,407 + 237 |
| fast_cold | 3.8066 | 3.8066 | 0 | 3.6802 | 3.5812 | -0.099 | 180,610 + 8,025 | 36,012 + 246 |
| slow_cold | 0.7807 | 0.9502 | +0.170 | 0.7807 | 0.9502 | +0.170 | 183,474 + 8,022 | 37,699 + 254 |
| slow_hot | 0.6133 | 0.6133 | 0 | 0.1372 | 0.0057 | -0.131 | 181,989 + 8,022 | 37,434 + 231 |
| fast_hot | | 3.4699 | | | 3.0261 | | | 37,070 + 224 |

fast_cold is the corner where the figure is worst. With the LO at rest the chosen runs print the same drop error, vbld and sink margin as the references to every printed digit at all four corners. With the LO running the chosen runs read the output common mode 0.4 to 0.6 mV low, and at slow_cold, where the running figure is the worse one, that is +0.170 points, the largest difference. Part of it is the window, which ends while the drop still settles after the slew. Recomputing the deck's means with a scratch script from the reference records cut at 280 ns moves drop_error_lo_pct by -0.015 at typ, -0.001 at fast_cold, +0.061 at slow_cold and -0.023 at slow_hot, and the rest is the tolerance. The previous setting read 2.3656% at typ (running 2.0932%, 70,590 + 3,021 points) and 0.8456% at slow_cold (73,944 points in all).

The other figures with the LO running, chosen against reference:

| Corner | vbld_lo_v (V) | sink_margin_lo_mv | drop_drift_lo_pct |
|---|---|---|---|
| typ | 0.4410 / 0.4417 | 308.4 / 309.1 | -0.023 / -0.0004 |
| fast_cold | 0.5826 / 0.5832 | 465.8 / 466.4 | +0.0006 / -0.00002 |
| slow_cold | 0.3091 / 0.3095 | 198.9 / 199.3 | -0.078 / -0.0024 |
| slow_hot | 0.3097 / 0.3106 | 156.6 / 157.5 | -0.105 / -0.0003 |
| fast_hot | 0.3878 / | 230.6 / | -0.0019 / |

drop_drift_lo_pct now shows the settling that the shorter window leaves at the slow corners. The least sink margin, at slow_hot, reads 156.6 mV in the chosen run.

The drop with the LO at rest has settled 0.4 us after the ramp's end. Cut at 1.4 us, the reference records read it within 0.0001 points of its value at 4 us at all four corners.

The five runs take 186,814 points, against about 365,000 at the previous setting. The servo-input fault now names servo_stability, so no fault reruns this bench.

Cuts tried and not made. drop_error_lo_pct is compared with the reference at 400 ns, and the points are those of the transient with the LO running:

| Cut | Corner | drop_error_lo_pct | Difference | Points | Why not |
|---|---|---|---|---|---|
| chosen tolerance, stop 320 ns | typ, fast_cold, slow_cold, slow_hot | 2.0486, 3.5863, 0.9046, 0.0307 | -0.090, -0.094, +0.124, -0.107 | 42,950, 41,112, 43,207, 42,942 | agrees, but a shorter stop agrees too |
| chosen tolerance, stop 270 ns | slow_cold | 0.9685 | +0.188 | 36,322 | agrees by 0.012 points only, so not made |
| chosen tolerance, stop 260 ns | slow_cold | 0.9950 | +0.214 | 34,945 | over the bound (drop_drift_lo_pct -0.20) |
| reltol 1e-3, trtol 30, tmax 50 ps, stop 320 ns | typ, slow_cold | 2.0449, 0.9266 | -0.094, +0.146 | 48,761, 49,786 | more points and no closer |
| reltol 2e-3, tmax 40 ps, stop 320 ns | typ, slow_cold | 2.0667, 0.8905 | -0.072, +0.110 | 57,448, 57,471 | 34% more points than the chosen tolerance at 320 ns, 0.02 points closer |
| reltol 2e-3, trtol 30, tmax 10 ps, stop 320 ns | slow_cold | 0.9149 | +0.134 | 55,497 | more points and no closer |
| reltol 5e-3, tmax 10 ps, stop 320 ns | slow_cold | 0.8897 | +0.109 | 55,547 | 29% more points than the chosen tolerance at 320 ns, 0.015 points closer |
| reltol 1e-3, tmax 20 ps, stop 320 ns | slow_cold | 0.8284 | +0.048 | 68,775 | nearly the previous point count |
| reltol 1e-4, trtol 70, tmax 50 ps, stop 320 ns | slow_cold | 0.8326 | +0.052 | 68,948 | nearly the previous point count |
| reltol 3e-4, trtol 30, tmax 50 ps, stop 320 ns | slow_cold | 0.8481 | +0.067 | 64,991 | nearly the previous point count |
| reltol 1e-4, trtol 300, tmax 50 ps, stop 320 ns | slow_cold | 0.9264 | +0.146 | 49,787 | more points and no closer |

The error with the LO running follows the point count and not reltol alone, since reltol 1e-4 with trtol 300 gives the same figure as reltol 1e-3 with trtol 30 (0.926 at slow_cold). The common-mode error therefore comes from the truncation error of the LO-rate waveforms and not from Newton convergence. Every cut that reads closer to the reference than the chosen tolerance takes 55,000 points or more to 320 ns, against 42,950 for the chosen tolerance (43,206 at slow_cold). The aim of about 35,000 points a run needs a stop of 260 ns, which misses the bound at slow_cold (35,199 points there).

## Standby

The standby bench runs two transients from the off state's operating point, with the reference off and with 100 uA left on, and reads the mean supply current over one window of each. Every standby row is a maximum and the current falls while the t nodes charge, so the window is justified by the upper bound and the drift rows, not by agreement with a longer window (Power-down mode, section Benches). The step and tolerance were chosen by agreement with references over the same window.

| Setting | Chosen | Previous | Reference |
|---|---|---|---|
| tmax | 20 ps | 2 ps | 10 ps, and 1 ps |
| reltol | 3e-4, set in the deck | 1e-4 | 1e-5 |
| Stop | 16 ns | 31 ns | 16 ns at 10 ps, 31 ns at 1 ps |
| Window | 40 LO periods from 8 ns | 102 LO periods from 10 ns | 40 LO periods from 8 ns |

Every figure is from the extracted core. Chosen: the bench as it is now, run by `signoff sim CONFIG standby --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2` on a scratch copy of signoff/thetamix.toml, which also ran each corner at 1.32 V because the row standby_current_high_supply names that supply. The same figures came from the standby runs of `make standby-settled`. References: scratch copies of the deck with only the tran line and `option reltol` changed, at 10 ps and reltol 1e-5 to 16 ns at typ, fast_cold and fast_hot, and at 1 ps and reltol 1e-5 to 31 ns at all six conditions, read over the chosen window with meas/standby.py's reader. Points are the "Accepted timepoints" of each transient.

Standby current with the reference off (uA):

| Condition | Reference, 10 ps | Reference, 1 ps | Chosen | Difference from the 10 ps reference | Points, 10 ps reference | Points, chosen |
|---|---|---|---|---|---|---|
| typ | 0.15336 | 0.15327 | 0.15436 | +0.65% | 10,845 | 3,356 |
| fast_cold | 0.085312 | 0.08518 | 0.086234 | +1.08% | 10,638 | 3,517 |
| fast_hot | 4.8888 | 4.8884 | 4.8941 | +0.11% | 11,101 | 3,514 |
| fast_hot at 1.32 V | | 5.4282 | 5.4337 | +0.10% (1 ps) | | 3,523 |
| slow_hot | | 0.32080 | 0.32099 | +0.06% (1 ps) | | 3,353 |
| slow_cold | | 0.0010075 | 0.0012098 | +20% (1 ps) | | 3,354 |

With the reference on the differences are the same within 0.06 points (typ +0.64%, fast_cold +1.07%, fast_hot +0.11%), and the second transient takes within 1.3% of the first's points. fast_hot is the corner where the figure is worst. At slow_cold the figure is about 1 nA, and the 0.2 nA that the tolerance adds there is integration error of the LO's displacement current, far below the 10 uA limit. The drift ratio of the chosen runs lies within 0.0003 of the 1 ps reference at every condition except slow_cold (1.0586 against 1.0692).

Against the settled current of a 1420 ns run at the same step and tolerance, the chosen window reads 24% high at typ, 50% at fast_cold, 7.9% at fast_hot and 6.7% at fast_hot with 1.32 V, and 6.7% and 0.01% low at slow_cold and slow_hot (Power-down mode, section Settled standby current, written by `make standby-settled`).

The six runs of the bench take 41,211 points (3,353 to 3,534 a transient), against 212,580 (17,715 a transient) at the previous settings.

Cuts tried and not made (20 ps unless stated, against the 1 ps reference):

| Cut | Window | typ | fast_cold | fast_hot | Points a transient | Why not |
|---|---|---|---|---|---|---|
| reltol 1e-3 | 40 periods from 8 ns | +1.22% | +2.17% | +0.18% | 2,592 to 15.8 ns | over the bound at fast_cold |
| reltol 3e-3 | 52 periods from 6 ns | +1.59% | not run | +0.28% | 2,235 to 16.2 ns | looser than 1e-3, which already misses |
| reltol 1e-2 | 52 periods from 6 ns | +2.66% | not run | +0.40% | 1,987 to 16.2 ns | over the bound at typ |
| reltol 1e-4 (10 ps) | 40 periods from 8 ns | +0.39% | +0.60% | +0.05% | 4,546 to 4,741 to 15.8 ns | about 35% more points than 3e-4 |

With the LO running the step is set by the LO's edges and the tolerance, not by tmax, once tmax is 20 ps or more: at reltol 1e-3 a 31 ns run took 5,065 points at 20, 40 and 100 ps alike, with the same figures, and at reltol 1e-4 the 10 and 20 ps runs took 8,921 and 8,782 points at typ.

The window starts at 8 ns because the current rises for the first few nanoseconds after the start and peaks at about 6.5 ns at typ and fast_cold. A window of 52 periods from 2 ns reads a ratio of 1.019 at typ. At slow_hot and slow_cold the current rises from the start with a time constant of about 5 ns and is then flat: runs to 400 ns at reltol 1e-3 read 1.4327 and 1.4320 nA at slow_cold over the 20 ns windows from 30 and 310 ns, and 321.179 and 321.176 nA at slow_hot. No window that the budget allows puts the ratio reliably at or below 1 there, because the current at those corners is flat to within the integration error once the start has settled. The drift rows are therefore set at typ, fast_cold and fast_hot, and at fast_hot with 1.32 V, where the chosen runs read 0.9961, 0.9932, 0.9851 and 0.9875.

A row on standby_drift_ratio without `at` is judged on the five corner runs only. In `signoff run --only spec` on a scratch configuration with the standby rows alone, the row standby_drift was judged on 5 values while standby_current_high_supply was judged at fast_hot with vdd 1.32 V, so the raised supply needs a second row with its own `at`.

The tables above were taken with vlo pulled to vss in standby. With the LO bias parked (Power-down mode, section Device stress) the switches conduct at the LO crests, so the chosen setting was checked again against a reference at 10 ps and reltol 1e-5 to 31 ns, read over the chosen window (extracted, `signoff sim` of a scratch configuration with the reference deck and the standby rows without `at`, `--corner typ,fast_cold,fast_hot -j 1`):

| Condition | standby_ua, reference (uA) | Chosen (uA) | Difference | standby_drift_ratio, reference / chosen |
|---|---|---|---|---|
| typ | 0.28057 | 0.28303 | +0.88% | 0.9617 / 0.9608 |
| fast_cold | 0.28159 | 0.28417 | +0.92% | 0.9421 / 0.9409 |
| fast_hot | 5.2124 | 5.2153 | +0.06% | 0.9644 / 0.9641 |

With the reference on the differences are +0.87%, +0.91% and +0.05%. The six runs at the rows' conditions take 41,898 points (6,868 to 7,272 a run), against 41,211 with vlo at vss.

The row standby_stress reads stress_v, the largest gate-drain, gate-source and gate-bulk voltage of the core's switches and transconductors, from the reference-off transient over the same window. It is judged at slow_cold, fast_cold and fast_hot with the supply at 1.32 V and the LO 3 dB above nominal (lo_amp 0.424), which adds three runs of the bench to CI with the step, tolerance and window unchanged. References: the same scratch copy at 10 ps and reltol 1e-5 to 31 ns, read over the chosen window and over 116 LO periods from 8 ns. Every figure is from the extracted core with the LO bias parked.

| Condition, 1.32 V, lo_amp 0.424 | Reference, chosen window (V) | Reference, to 30.75 ns (V) | Chosen (V) | Difference (mV) | Points, chosen |
|---|---|---|---|---|---|
| slow_cold | 1.3787 | 1.3787 | 1.3798 | +1.1 | 8,383 |
| fast_cold | 1.3694 | 1.3694 | 1.3708 | +1.4 | 8,230 |
| fast_hot | 1.3672 | 1.3672 | 1.3685 | +1.3 | 8,289 |

The stress is flat after 8 ns, since it is set by the supply, the parked LO bias and the LO swing, none of which settles with the t nodes. Read from the start of the record instead, it is 2.5 to 5.0 mV higher in the first nanoseconds, while the LO starts from its crossing. The row has 220 mV of margin, far above these differences. The larger LO swing costs about 20% more points than a run at the nominal LO (6,868 to 7,272 a run).

Chosen: `signoff sim signoff/thetamix.toml standby --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2`, which runs every corner at each row's `at` as well. References: `signoff sim` of a scratch configuration with the reference deck, `--corner slow_cold,fast_cold,fast_hot --at vdd=1.32 --at lo_amp=0.424`. In `signoff run --only spec` on a scratch configuration with the standby rows alone, standby_stress was judged on the three runs at 1.32 V with lo_amp 0.424, standby_current_hot and standby_drift on the corner runs only, and standby_current_high_supply and standby_drift_high_supply at fast_hot with 1.32 V alone.

The stress row added 24,902 points to CI. With the resized core the job then stood 3,114 points over its budget, so the deck now runs the reference-on transient only when the LO source is below 0.35 V, that is at the nominal LO, and the stress row's runs read the reference-off transient alone (4,159 points at fast_cold against 8,230). The post script reads the LO source's amplitude from the reference-off record, requires the reference-on record below 0.35 V, and at a raised LO prints no reference-on figure and says so on its error stream. No row reads a reference-on figure. The stress figures in the table above were taken before this change and before the resize, with both transients in every run. With the 687 more of the six standby runs, the wake runs' 180,635 (180,632 before) and the fifteen conversion runs' 171,131 (171,134 before), the parked LO bias and its row add 25,589 points to the last CI job's 1,210,042. The other benches were not rerun. Their runs are made with en high, where the chain carries nothing, and the wake and conversion runs moved by 3 points or less.

## Stability

The stability bench is an .ac analysis with no transient.

## Current density

The current-density bench (benches/current_density.sp, on the schematic, since it reads the device currents by name) runs one transient with the LO running and no RF, and meas/current_density.py averages every device current over the last 20 LO periods. `make current-density` runs it at 16 conditions: ss and ff, -20 and 85 C, 1.08 and 1.32 V, and the LO at 0.3 and 0.424 V. The figures are each device's current and, from them, the use of each piece of the drawn core against its limit.

After the start the currents settle slowly for two reasons. The LO's start moves the t nodes by about 0.1 V, which kicks M1's gates through their drain overlap. The gates then return to the RF bias node through the 10 kohm feeds, so M1's current rises by about 1% and decays with a time constant of roughly 30 ns, and only settles after about 150 ns. The t nodes' move also reduces the bleed current through its drain conductance, and the servo takes about 25 ns to restore the load drop. A plain 60 ns run at 2 ps, which the previous record used, still read the bleed 0.4% high at ff, 85 C, 1.32 V with the LO at 0.424 V, and about 30,000 points a run would put 16 runs far beyond the share of 60,000 points.

The bench therefore sets its start state. For the first 4 ns M1's gates are held at the RF bias node behind their feeds (vgrf, copied by an E source) through 200 ohm, and a fast loop of 2 mS beside the servo pushes current into vbld in proportion to the output common mode less its operating-point value, which a switch samples at t = 0. Both are B sources multiplied by a control that falls to zero at 4 ns. In the operating point both carry no current, since the gates sit at vgrf and the common mode at its sampled value, and after the release they carry none. With the hold the gates never leave their final level, and the servo's remaining move is the 1.5 mV by which the running common mode sits below the operating point's. The gates are held to vgrf and not to a fixed voltage, and the fast loop aims at the operating point's common mode and not at ref, because the servo's running equilibrium lies 21 mV above ref and a loop aimed at ref pulled the currents away from it.

gear's damping moves the LO-period means of the switch currents. At reltol 5e-3 and trtol 50 a 20 ns run read m4 3% low against reltol 1e-5, and at reltol 1e-3 0.6% low. With the trapezoidal method the same means agree within 0.09% at reltol 1e-3 and tmax 20 ps, so the bench sets `option method=trap reltol=1e-3` for its one transient.

| Setting | Chosen | Previous | Reference |
|---|---|---|---|
| Method | trap, set in the deck | gear | trap, set in the deck |
| tmax | 20 ps | 2 ps | 10 ps |
| reltol | 1e-3, set in the deck | 1e-4 | 1e-5 |
| Stop | 16 ns | 60 ns | 100 ns |
| Start state | gates and common mode held for 4 ns | operating point | gates and common mode held for 4 ns |
| Window | last 20 LO periods (3.92 ns) | last 100 LO periods | last 100 LO periods |

The chosen runs are those of `make current-density`. The references are scratch copies of the deck with only the tran line and `option reltol` changed, run by `signoff sim` of a scratch configuration with the same corners and `--schematic` at ff, 85 C, 1.32 V with the LO at 0.424 V, the condition of the most current, and at ss, -20 C, 1.08 V with the LO at 0.3 V, the condition of the least. A third run checks that the holds leave the settled state alone: the previous deck without them, at 1 ps, gear, reltol 1e-5 and 200 ns, read over its last 100 LO periods (239,772 points).

Device currents (mA) at ff, 85 C, 1.32 V with the LO at 0.424 V:

| Device | Reference | Chosen | Difference | Without the holds, 200 ns |
|---|---|---|---|---|
| m1, m2 | 3.4375 | 3.4363 | -0.04% | 3.4377 |
| m3, m5 | 0.6181 | 0.6163 | -0.30% | 0.6180 |
| m4, m6 | 0.6181 | 0.6172 | -0.15% | 0.6180 |
| m7, m8 | 2.2013 | 2.2033 | +0.09% | 2.2016 |
| r1, r2 | 1.2362 | 1.2332 | -0.24% | 1.2361 |
| rs | 0.1301 | 0.1301 | -0.01% | 0.1301 |
| rl | 0.1329 | 0.1329 | -0.06% | 0.1329 |

At ss, -20 C, 1.08 V with the LO at 0.3 V the largest differences are -0.47% (m3 and m5, 0.4875 against 0.4898 mA), -0.31% (r1 and r2) and +0.23% (m7 and m8), and M1 reads -0.01%. Every device current lies within 0.5% of its reference at both conditions, and the run without the holds lies within 0.013% of the reference at the worst condition.

With the straps of the redrawn core (build/gds/core.straps.json), the worst piece at ff, 85 C, 1.32 V with the LO at 0.424 V, M1's source strips, reads 79.54% against 79.57% in the reference (-0.03 points), and the most that any piece differs there is 0.20 points. At ss, -20 C, 1.08 V the worst piece, the out riser from the load to the t_p row, reads 57.45% against 57.62% (-0.18 points), and no piece differs by more than 0.26 points.

The 16 chosen runs take 44,540 points (2,721 to 2,859 a run) and about 25 s on 2 cores. The references took 68,352 and 68,777 points.

On the resized core (M1 neutralized, the bleed pair at 40 um and 0.13 um, M1's replica fed from 3.95 master units) the reference at ff, 85 C, 1.32 V with the LO at 0.424 V reads M1 at 3.4195 mA against the record's 3.4161 mA (-0.10%), and the worst piece, M1's finger strips, at 79.15% against 79.08%. Before the replica's feed was trimmed the same pair read 80.003% and 79.93%, which is how the miss was found (notes/density-range.md).

The switch currents read low because the servo still moves the last 0.3% of its step after the release. The halves of the window agree within 0.11% in all 16 runs, and the record fails a run whose halves differ by more than 0.3%.

Cuts tried and not made, at ff, 85 C, 1.32 V with the LO at 0.424 V:

| Cut | Result | Why not |
|---|---|---|
| gear, reltol 5e-3, trtol 50, tmax 50 ps | 113 points a ns, m4 -3.0% and m1 +0.5% over 10 to 20 ns | switch currents out of bound |
| gear, reltol 1e-3, tmax 10 ps | 215 points a ns, m4 -0.6% | with the settling, 17 ns at most, which the servo alone needs |
| trap, reltol 5e-3, trtol 50, tmax 50 ps | 112 points a ns, m7 +0.3%, m3 +0.3% over 10 to 20 ns | an error of its own three times the chosen tolerance's, where the chosen one already fits the share |
| gates held through 1 ohm to vgrf for 15 ns, no fast loop | M1 rises by 0.7% at the release and decays over 30 ns | the hold shorts the gates' LO ripple, and its release shifts their mean |
| fast loop aimed at ref | common mode held 21 mV below its running value | the servo's equilibrium is not at ref |
| LO started at its plateau | no change | the coupling capacitors block the LO's start value from the operating point |
| reltol changed between `stop` and `resume` | the step did not change | ngspice keeps the tolerance of the run it resumes |

The bias block's and the buffer's devices are read from the same transient. The bias devices carry DC with the servo's slow creep on it: at ss, -20 C, 1.08 V with the LO 3 dB above, the current of the servo mirror's diode (mnc, 15 uA) moved by 0.27% across the window, over the 0.3% of its mean that the record first allowed, while it is a tenth of the 0.15 mA that its straps carry. A device's halves must therefore agree within 0.3% of its mean, or of the current its straps are sized for where that is larger, so a creep is judged against the current that its pieces are measured by. The standby case, en low with a reference current left on, is an operating point after the transient with no reset between them (`alter @ven[dc] = 0` and `op`), which writes no time points. In it only the iref pin's pull-down (moff_ref) carries more than leakage, the 100 uA of the reference.
