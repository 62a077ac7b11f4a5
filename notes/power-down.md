# Power-down mode

The port en (1.2 V CMOS, high for on) is the last port of thetamix and of the bias block. With en low, every bias node of the mixer is tied to a rail by a small switch in the bias block, so the mirrors, the servo, the LO bias and the buffer tails carry only leakage, whether or not the LO keeps running. The core and the IF buffer are unchanged.

## Devices

An inverter makes enb from en. The pull-downs are nmos switches on enb and the pull-ups are pmos switches on en, so every switch is on with its gate at a full rail when en is low.

| Device | Size (W/L, um) | Gate | Node held with en low | Why this size |
|---|---|---|---|---|
| xmen_p, xmen_n | 0.5/0.13 pmos, 0.3/0.13 nmos | en | enb, to vdd | it only drives the pull-down gates, and small devices leak least |
| xmoff_ref | 4/0.13 nmos | enb | iref pin, to vss | carries a reference current left on (100 uA) at 13 to 22 mV, far below the diode's threshold |
| xmoff_pd | 0.5/0.13 pmos | en | pd (pmos master gate), to vdd | holds pd against the leakage of xmc1 only |
| xmoff_rf | 1/0.13 nmos | enb | vgrf, to vss; vrep follows through the 1 kohm filter resistor, g_p and g_n through the 10 kohm feeds | leakage only |
| xmoff_lo | 1/0.13 nmos | enb | vlo, to vpark | leakage only; lg_p and lg_n are tied to vlo by 5 kohm |
| xmpark1 to xmpark4 | 0.15/10 nmos each, diode-connected | own drain | a chain from enb to vss; vpark, the top of the lowest, parks vlo near vdd/5 | the longest that the lv cards cover (L up to 10 um), so that the chain draws least |
| xmoff_tail | 1/0.13 nmos | enb | vtail, to vss | stops the buffer tails, the servo tail and both string sinks |
| xmoff_bld | 2/0.13 pmos | en | vbld, to vdd | lifts the 3.8 pF on vbld to within 0.1 V of vdd about 12 ns after en falls (typ) |

vlo is parked at vpark, the top of the lowest of four matched diode-connected nmos in series from enb to vss. Because the four are matched, vpark divides enb (vdd in standby) at about 0.21 whatever the process and temperature, and the running LO swings the switch gates about it. With vlo at vss, as first built, the gates swung about 0 V and fell to -0.34 V with the LO 3 dB above nominal, 1.65 to 1.66 V below their drains at 1.32 V, above the 1.6 V of the lv MOS cards (section Device stress). vbld at vdd turns the bleed off, and with M1's gate at vss the t nodes float between off devices. The switch gates now peak at 0.46 to 0.52 V with the LO nominal, so the switches conduct a little at the LO crests and lift the t nodes toward the gates, but with M1 off they carry only M1's leakage. The reference strings in the load block hang from vdd with their sinks off, so ref and tlo rise to vdd and draw no current.

With en high the switches are off and add only their junction and gate capacitance to nodes that are already decoupled by 0.6 pF or more. enb is then at vss, so the diode chain carries nothing and xmoff_lo, off, separates vlo from it.

## Benches

benches/standby.sp holds en low from a PWL source through 1 kohm, runs the LO with the RF sources at rest, and starts the transient from the off state's operating point. The reference is fed from a supply of its own, so the vdd current is the IP's alone. meas/standby.py takes the mean vdd current over 40 LO periods from 8 to 15.8 ns, once with the reference off (standby_ua) and once with 100 uA into iref (standby_ref_on_ua). The reference-on transient runs at the nominal LO only, so the stress row's runs with the LO 3 dB above read the reference-off transient alone. It also prints the highest LO gate, RF gate, vlo and t-node voltages, the least vbld, and the iref pin's voltage over the same window. From the reference-off transient alone it prints the device stress (stress_v, with its parts stress_gd_v, stress_gs_v and stress_gb_v), described in section Device stress. It fails if en is not low or if a node that it reads is missing. At slow_cold the off state's operating point needs ngspice's dynamic gmin stepping, which completes, and the rppd models print vmax warnings from its iterations; the transient's levels show the settled off state.

The window is short because the bench is read as an upper bound. From the off state's operating point the current rises for a few nanoseconds while the LO starts and the supply filter follows, peaks about 6.5 ns after the start at typ and fast_cold (3 ns at fast_hot), and then falls for hundreds of nanoseconds while the floating t nodes charge. Every standby row is a maximum, so the mean over a window after the peak bounds the settled current, provided that the current does not rise across the window. For the reference-off transient the bench therefore also prints the mean of each half of the window (standby_first_half_ua, standby_second_half_ua) and the second over the first (standby_drift_ratio), which the drift rows hold at or below 1. The ratio is printed rather than the difference, because signoff fails a figure that meets a lone maximum only by being negative. The window must hold an even number of LO periods, and the script fails otherwise.

At slow_hot and slow_cold the t nodes already sit at their settled level in the operating point, so nothing falls. There the current rises from the start with a time constant of about 5 ns, while vbld and vlo settle through their switches, and it is then flat. With vlo at vss the ratio read 1.0001 at slow_hot and 1.059 at slow_cold, and the window's mean lay 0.01% and 6.7% below the settled current. With the LO bias parked it reads 1.0000 and 1.0026, and the mean lies 0.05% and 0.09% above the settled current (0.330 uA and 2.16 nA, against a limit of 10 uA). On the resized core (section On the resized core) the current falls at slow_hot too, and at fast_cold it is flat. The drift rows are set at typ, slow_hot and fast_hot, and at fast_hot with 1.32 V, and the settled record below gives the settled current at every standby condition.

The bench runs at reltol 3e-4, set in the deck for both transients, with a largest step of 20 ps, and each transient takes about 3,500 time points. The choice and its reference runs are recorded in Transient step, window and tolerance of each bench, section Standby.

`make standby-settled` runs benches/standby_settled.sp, the same circuit with the reference off in one transient of 1420 ns at the bench's step and tolerance, at every standby condition, beside the standby bench itself. meas/standby_settled.py takes the mean over back-to-back windows of 100 ns from 20 ns and prints the last one as settled_ua, provided it lies within 1% of the one before. Otherwise it prints no figure, and the target fails and leaves the note as it was, as it does when any run is missing. Because the current still falls, a settled figure taken this way lies at or slightly above the final current.

benches/wake.sp starts from the off state's operating point with the LO and a -40 dBm RF tone running and 100 uA into iref. en rises after 4 IF periods, with a 100 ps edge through 1 kohm, and the run continues for 300 ns after the edge. meas/wake.py finds en's edge at half the supply and fits each whole 300 MHz period after it with a tone and a straight line (the line takes up any level drifting while the bias settles). The settled amplitude is the mean of the last 10 periods. wake_ns is the time from the edge to the end of the last period that lies outside 0.5 dB of it. The script prints no figure and exits non-zero if fewer than 100 ns of record follow that point (which includes an amplitude that never settles), if the period before the edge already lies within the band, or if any vector is missing.

The wake bench runs at tmax 50 ps, reltol 5e-3 and trtol 50, set in the deck for that run alone, and takes about 36,000 time points a corner. At that tolerance the LO's PWL corners set the step, and the wake time agrees with a reference at 5 ps, reltol 1e-4 and 513.6 ns at typ and slow_cold and reads one IF period later at fast_cold. The settled amplitude (settled_if_mv) then reads about 0.7 dB low, an error common to the whole record, so it must not be read as a gain. The choice and its reference runs are recorded in Transient step, window and tolerance of each bench, section Wake. Earlier, at reltol 1e-3 and 1e-4 on a 120-period form of the run, the wake time was the same 126.7 ns at typ, and a band of 0.25 dB instead of 0.5 dB lengthened the wake by 3 to 7 ns at every corner (typ 126.7 to 133.3 ns, slow_cold 180.0 to 183.3 ns).

A wake longer than 200 ns leaves less than 100 ns of record and prints no figure, so the row then fails rather than passing unmeasured.

## Results

Every figure below is from the schematic with vlo pulled to vss in standby (core, bias, IF buffer and inductors, with M1 in 24 fingers of 3.75 um), run by `signoff sim signoff/thetamix.toml standby --schematic` and `signoff sim signoff/thetamix.toml wake --schematic` (all corners; standby also runs fast_hot at vdd = 1.32 V through the row's `at`). These runs were made while the core's layout was being redrawn, with Lg at 3.35 nH and M1's replica of two 5 um fingers; the sign-off figures on the extracted core are in the README.

| Corner | standby_ua | standby_ref_on_ua | LO gate peak (mV) | t node peak (mV) | least vbld (V) | iref pin, reference on (mV) | wake_ns | settled IF (mV) |
|---|---|---|---|---|---|---|---|---|
| typ | 0.154 | 0.157 | 240.9 | 88.5 | 1.200 | 15.9 | 126.7 | 19.28 |
| slow_hot | 0.321 | 0.330 | 242.8 | 391.5 | 1.080 | 22.3 | 150.0 | 14.98 |
| slow_cold | 0.0011 | 0.0011 | 243.2 | 533.4 | 1.080 | 19.0 | 180.0 | 19.86 |
| fast_cold | 0.077 | 0.078 | 238.7 | 98.3 | 1.320 | 13.2 | 96.7 | 20.44 |
| fast_hot | 4.76 | 4.88 | 238.8 | 149.0 | 1.080 | 20.2 | 106.7 | 15.74 |
| fast_hot, 1.32 V | 5.31 | 5.41 | 239.1 | 156.9 | 1.320 | 16.2 | | |

The rows are standby_current (at most 1 uA at typ), standby_current_hot (at most 10 uA at every corner), standby_current_high_supply (at most 10 uA at fast_hot with 1.32 V) and wake_time (at most 2000 ns at every corner). All are met on the schematic, with the aim of 1 us for the wake met by a factor of five.

The standby bench feeds vdd through 10 ohm with 100 pF at the pin, so that the LO's displacement current (about 7 uA peak at the pin) circulates in the capacitor. At typ the mean then read 0.1544 uA in the steps that the bench used at the time (2 ps, reltol 1e-4, 102 LO periods from 10 ns) and 0.1542 uA at 1 ps and reltol 1e-5.

At typ the wake follows two slow parts. M1's gate bias rises through the 10 kohm feeds (g_p reaches 0.41 V 30 ns after the edge and 0.62 V after 110 ns), and vbld stays within 50 mV of vdd for the first 60 ns. The servo then slews vbld down on its 40 uA (1.18 V 50 ns after the edge, 0.51 V after 130 ns). Meanwhile M1's current flows through the switches alone, so the loads pull out_p and out_n down and the IF dips to 3.8 dB below its settled value about 100 ns after the edge, before it recovers as the bleed takes its share.

## Device stress

The lv MOS cards set VGS_MAX, VGD_MAX and VGB_MAX to 1.6 V with the check itself off, so the benches read the stress from node voltages. meas/standby.py pairs the terminals of each device of the core: the switches M3 to M6 (gates lg_p and lg_n, drains out_p and out_n, sources t_p and t_n) and the transconductors M1 and M2 (gates g_p and g_n, drains t_p and t_n, sources s_p and s_n), all with their bulk on vss, the benches' ground. It takes the largest magnitude of each gate-drain, gate-source and gate-bulk voltage over the window, point by point, and prints the largest as stress_v. The standby bench reads it from its reference-off transient, and the conversion bench over its own window (one IF period from 20 ns), where no row reads it. The extracted core renames its devices but keeps these net names.

The row standby_stress holds stress_v to 1.6 V at slow_cold, fast_cold and fast_hot with the supply at 1.32 V and the LO 3 dB above nominal (lo_amp 0.424). In every run below, before and after, the largest is a switch's gate-drain voltage, with the gate at the LO trough and the drain at vdd.

Stress in standby at 1.32 V and lo_amp 0.424 (V, extracted):

| Corner | stress_v, vlo at vss | stress_v, parked | Gate-source, vlo at vss / parked | Gate-bulk, vlo at vss / parked | vlo peak, parked (mV) |
|---|---|---|---|---|---|
| typ | 1.6565 | 1.3763 | 0.445 / 0.395 | 0.336 / 0.615 | 279.8 |
| slow_hot | 1.6595 | 1.3824 | 0.780 / 0.506 | 0.339 / 0.614 | 276.1 |
| slow_cold | 1.6602 | 1.3798 | 0.937 / 0.677 | 0.340 / 0.618 | 279.3 |
| fast_cold | 1.6527 | 1.3708 | 0.441 / 0.397 | 0.332 / 0.613 | 281.8 |
| fast_hot | 1.6525 | 1.3685 | 0.530 / 0.489 | 0.333 / 0.616 | 284.2 |

The figures with vlo at vss come from the bench with the stress read added and the bias block as it was, run by `signoff sim signoff/thetamix.toml standby --corner CORNER --at vdd=1.32 --at lo_amp=0.424`. The parked figures come from `signoff sim signoff/thetamix.toml standby --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2`, which runs every corner at each row's `at` as well. slow_hot, which the row leaves out, reads 2.6 mV above slow_cold.

### The parked LO bias

The four diodes of the chain carry one current, so vpark sits at 0.21 of vdd over the corners and the supply range. Operating point of the standby circuit with the LO at rest (vpark from the extracted core, which agrees with the schematic within 0.1 mV; the chain's current from the schematic, `--schematic`, since the extracted netlist renames devices):

| Corner | vpark at 1.08 / 1.2 / 1.32 V (mV) | Chain current at 1.08 / 1.2 / 1.32 V (nA) |
|---|---|---|
| typ | 226.8 / 252.5 / 278.3 | 14.8 / 23.0 / 33.7 |
| slow_hot | 225.0 / 250.5 / 276.1 | 8.6 / 13.3 / 19.6 |
| slow_cold | 227.3 / 253.4 / 279.4 | 0.85 / 2.08 / 4.61 |
| fast_cold | 228.4 / 254.1 / 279.9 | 32.1 / 47.5 / 66.9 |
| fast_hot | 229.6 / 254.6 / 279.8 | 57.3 / 73.2 / 91.5 |

These come from an operating-point deck of the standby bench's circuit, run by `signoff sim` on a scratch configuration with `--at vdd=1.08,1.2,1.32`.

Other parking points were tried on the same operating-point deck (extracted):

| Parking | vlo at 1.32 V over the corners (mV) | Supply current at fast_hot, 1.32 V (uA) | Why not |
|---|---|---|---|
| vlo at vss | 0 | 5.05 | the stress above |
| one diode-connected nmos of 0.15/1 um below xmoff_lo, held up by the leakage of the LO bias devices | 39 (fast_hot) to 139 (slow_cold) | 5.06 | the level follows unrelated leakages, and at ff it leaves the gates at -0.30 V |
| two such diodes in series | 75 (fast_hot) to 266 (slow_cold) | 5.07 | 1.585 V gate-drain at fast_hot by estimate, 15 mV inside the limit |
| the chain of four from enb, 0.15/1 um | 276 to 280 | 5.72 | 0.28 uA more at fast_cold with 1.32 V than the chain of 10 um |
| the chain of four from enb, 0.15/4 um | 276 to 280 | 5.31 | |
| the chain of four from enb, 0.15/10 um (chosen) | 276 to 280 | 5.20 | |

### Standby current and wake with the LO bias parked

Standby bench (extracted). The figures with vlo at vss are those recorded for the previous release on the same bench and core. The parked figures come from the run of `signoff sim` above, and the settled currents from `make standby-settled` (section Settled standby current).

| Condition | standby_ua, vlo at vss / parked (uA) | standby_ref_on_ua, parked (uA) | standby_drift_ratio, vlo at vss / parked | Settled, vlo at vss / parked (uA) | LO gate peak, parked (mV) | t node peak, parked (mV) | stress_v, parked (V) |
|---|---|---|---|---|---|---|---|
| typ | 0.15436 / 0.28303 | 0.2858 | 0.9961 / 0.9608 | 0.12421 / 0.14777 | 489.8 | 262.7 | 1.185 |
| slow_hot | 0.32099 / 0.33052 | 0.34017 | 1.0001 / 1.0000 | 0.32104 / 0.33036 | 463.9 | 392.4 | 1.094 |
| slow_cold | 0.0012098 / 0.0021661 | 0.0022031 | 1.059 / 1.0026 | 0.0012964 / 0.0021641 | 466.6 | 518.3 | 1.093 |
| fast_cold | 0.086234 / 0.28417 | 0.28525 | 0.9932 / 0.9409 | 0.057563 / 0.12438 | 514.8 | 287.7 | 1.275 |
| fast_hot | 4.8941 / 5.2153 | 5.3285 | 0.9851 / 0.9641 | 4.5375 / 4.6434 | 466.2 | 310.4 | 1.084 |
| fast_hot at 1.32 V | 5.4337 / 5.8294 | 5.9253 | 0.9875 / 0.9658 | 5.0904 / 5.2413 | 516.8 | 362.2 | 1.274 |

Every standby row is still met: 0.283 uA at typ against 1 uA, 5.83 uA at most against 10 uA, and every drift ratio of the drift rows below 1. The settled current rises by 0.9 nA to 0.15 uA. At every corner but fast_hot that is the chain's own current. At fast_hot the t nodes settle higher, and M1 leaks another 50 to 60 nA. The bench's window reads far more above the settled current than before (92% at typ and 128% at fast_cold, against 24% and 50%), because the switches now conduct at the LO crests and the t nodes charge through the loads during the window (t_p climbs about 0.7 mV/ns at typ). The window is still an upper bound, as the drift ratios show.

The wake time is unchanged at every corner: 126.67, 150.00, 180.00, 96.67 and 106.67 ns at typ, slow_hot, slow_cold, fast_cold and fast_hot (extracted, `signoff sim signoff/thetamix.toml wake --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2`, 35,910 to 36,494 time points a run). vlo now starts from vpark instead of vss, and the wake is still set by M1's gate bias and by vbld.

The time that the chain takes to charge vlo and the LO gate nodes up to vpark when the supply comes up with en low was not simulated. Leaving the on state, vlo falls to vpark from its on level, from above, where the gates sit farther from the drains' limit.

### Stress with the LO running

The conversion bench prints the same figures with en high. Its fifteen runs (extracted, `signoff sim signoff/thetamix.toml conversion --corner typ,slow_hot,slow_cold,fast_cold,fast_hot -j 2`) give stress_v in V:

| Corner | lo_amp 0.212 | 0.3 | 0.424 |
|---|---|---|---|
| typ | 1.2061 | 1.2738 | 1.3693 |
| slow_hot | 1.1546 | 1.2233 | 1.3201 |
| slow_cold | 1.1565 | 1.2251 | 1.3220 |
| fast_cold | 1.2926 | 1.3593 | 1.4532 |
| fast_hot | 1.0672 | 1.1342 | 1.2284 |

In every run the largest is a switch's gate-bulk voltage at the LO crest. The most is 1.4532 V at fast_cold with the LO 3 dB above nominal, where the supply is 1.32 V. The largest gate-source voltage is 0.872 V and the largest gate-drain voltage 0.701 V, both at slow_cold with lo_amp 0.424. The conversion gains of the same runs agree with the published figures of the previous release to their two decimals (11.851 dB at typ, and 9.2511 dB at slow_hot with lo_amp 0.212, the least).

### On the resized core

The tables above were taken on the core before the t-node resize. The resize (M1 neutralized, the bleed pair at 40 um and 0.13 um, the LO shunt at 5.5 um, notes/t-node.md) changes the standby figures as follows, from the CI runs of `signoff run signoff/thetamix.toml` on a fresh clone (extracted). The last of them gave every figure below; the one before it differed only in the fifth digit, apart from the stress at slow_cold (1.494 V) and the drift at fast_cold (0.999997).

| Condition | standby_ua (uA) | standby_drift_ratio | LO gate peak (mV) | vlo peak (mV) | stress_v (V) |
|---|---|---|---|---|---|
| typ | 0.2153 | 0.9892 | 501.5 | 252.6 | 1.197 |
| slow_hot | 0.3730 | 0.9979 | 476.3 | 225.0 | 1.107 |
| slow_cold | 0.002108 | 1.0013 | 478.6 | 227.3 | 1.105 |
| fast_cold | 0.1214 | 1.00002 | 526.2 | 279.8 | 1.287 |
| fast_hot | 4.854 | 0.9960 | 476.1 | 230.0 | 1.097 |
| fast_hot at 1.32 V | 5.368 | 0.9988 | 526.6 | 280.0 | 1.287 |
| slow_cold, 1.32 V, LO 3 dB above | 0.01684 | 1.0046 | 539.8 | 184.7 | 1.491 |
| fast_cold, 1.32 V, LO 3 dB above | 0.1246 | 0.99995 | 627.5 | 279.7 | 1.389 |
| fast_hot, 1.32 V, LO 3 dB above | 5.829 | 0.9769 | 629.1 | 281.0 | 1.388 |

The larger LO swing at the gates (the shunt went from 80 to 46 fF) raises the stress by about 0.01 V at fast_cold and fast_hot. At slow_cold with 1.32 V and the LO 3 dB above nominal vlo sits at 185 mV instead of about 280 mV. The chain carries only about 1 nA at slow_cold, so the park is weakest there; the cause of the lower level was not traced further. The gate then falls further below its drain, and the stress reads 1.491 V, 0.109 V inside the 1.6 V limit. standby_drift now falls at slow_hot too (0.9979), so the row is held there. At slow_cold (1.0013) and fast_cold the t nodes settle within the window's first nanoseconds and the current is flat across it within the integration error. At fast_cold the ratio read 0.999997 in one CI run and 1.00002 in the next, whose only change was M1's bias feed, which is off in standby, so fast_cold was taken out of the row with slow_cold. The settled record shows the window 0.3% and 0.03% above the settled current at those two corners. The wake times are 127, 153, 183, 93 and 103 ns at typ, slow_hot, slow_cold, fast_cold and fast_hot.

With the LO running the conversion bench's stress is at most 1.468 V, a switch's gate-bulk voltage at the LO crest at fast_cold with the LO 3 dB above nominal.

## Settled standby current

This section is written by `make standby-settled` (meas/standby_settled.py) from the run folders build/standby-settled/run and build/standby-settled/high_supply, last on 2026-12-24. The rest of the note is written by hand.

Every figure is from the extracted core. The standby bench ran as CI runs it, and benches/standby_settled.sp ran a single reference-off transient from the same operating point, with the same supply filter and LO. Its mean current was taken over back-to-back windows of 100 ns from 20 ns, and the settled figure is the last window's mean, ending at 1420 ns. A run counts as settled when that mean lies within 1% of the window before it, and otherwise it prints no figure. The overstatement is the bench's standby_ua over the settled current, less one.

| Condition | standby_ua, bench (uA) | Settled (uA) | Overstatement (%) | Last window against the one before (%) | Time points, long run |
|---|---|---|---|---|---|
| typ | 0.21531 | 0.14913 | +44.38 | -0.2829 | 310,815 |
| slow_hot | 0.37298 | 0.33471 | +11.43 | -0.1221 | 310,379 |
| slow_cold | 0.0021083 | 0.0021019 | +0.31 | -0.0004 | 311,412 |
| fast_cold | 0.12142 | 0.12138 | +0.03 | -0.0002 | 319,528 |
| fast_hot | 4.8543 | 4.6578 | +4.22 | -0.0008 | 310,397 |
| fast_hot at 1.32 V | 5.3681 | 5.2591 | +2.07 | -0.0009 | 309,963 |

## The supply current and servo with en high

Every locked row that could notice the switches' loading was run at typ on the schematic before and after the change (`signoff sim signoff/thetamix.toml conversion current powerup stability offset --samples 0 --corner typ --schematic`, the earlier figures from a copy of the previous commit, M1 in 18 fingers of 5 um in both).

| Figure | Before | After |
|---|---|---|
| Conversion gain | 12.537 dB | 12.537 dB |
| Gain, LO 3 dB below / above nominal | 11.985 / 11.670 dB | 11.985 / 11.670 dB |
| Supply current | 9.0211 mA | 9.0211 mA |
| Servo phase margin | 78.846 deg | 78.850 deg |
| Load drop after power-up, worse case | 2.412 % | 2.412 % |
| Offset, no mismatch | below 1e-11 mV | below 1e-11 mV |

## Model

With en low the model's transconductor and buffer gains are multiplied by 0.5 (1 + tanh((V(en) - V(vdd)/2) / v_en)) with v_en = 50 mV, so the output rests at v_if0 and nothing converts. With en at vdd the factor is 1 within 1e-10. tests/test_model.py runs the model's conversion deck with en at vss and finds no IF tone (below 1 uV). With the model changed, `signoff sim signoff/thetamix.toml model_gain model_iip3 --corner typ --schematic` gives a model gain 0.086 dB above the transistors' (12.592 against 12.506 dB) and an IIP3 of -5.57 dBm, both fitted and run on the schematic at typ.

## Fault

tests/faults/bleed_pullup_on_enb.patch drives the bleed-gate pull-up from enb instead of en. With en high the pull-up then holds vbld at 1.15 V against the servo (operating point), the bleed is off, out_p falls to 0.41 V, and the conversion gain at typ falls to 4.79 dB (LO 3 dB below and above: 1.92 and 6.47 dB), so conversion_typ fails. This was run once on a patched copy (`signoff sim signoff/thetamix.toml conversion --corner typ --schematic` in the copy).

## Failures met

- With vlo pulled to vss in standby, a running LO 3 dB above nominal took the switch gates to -0.34 V while their drains sat at vdd, so at 1.32 V the gate-drain voltage reached 1.652 to 1.660 V at every corner, above the 1.6 V of the lv MOS cards. The cards' own check is off, so no run flagged it. vlo is now parked at 0.21 of vdd by a chain of four diodes from enb, the standby bench reads the stress from node voltages, and the row standby_stress holds it.
- With the row standby_stress added, `make standby-settled` asked for a settled record at its three runs with the LO 3 dB above nominal, which its configuration does not run, so it would have failed. meas/standby_settled.py now takes its conditions from the rows on standby_ua alone.
- The first standby bench fed vdd straight from its source, and took the mean of a current that swings 7 uA at the LO rate. The integration error then read as current: at typ 0.174 uA against 0.154 uA with the supply filtered, and at slow_cold 0.022 against 0.0011 uA, where a slightly larger error could have turned the mean negative and voided the run. The bench now feeds vdd through 10 ohm with 100 pF at the pin.
- The first wake run named its edge time tedge, which benches/lo_drive.inc also defines (the LO's 50 ps edge). The include came later and won, so en rose at 50 ps and the post script found no off period before the edge. The bench now names it twake.
