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
| xmoff_lo | 1/0.13 nmos | enb | vlo, to vss | leakage only; lg_p and lg_n are tied to it by 5 kohm |
| xmoff_tail | 1/0.13 nmos | enb | vtail, to vss | stops the buffer tails, the servo tail and both string sinks |
| xmoff_bld | 2/0.13 pmos | en | vbld, to vdd | lifts the 3.8 pF on vbld to within 0.1 V of vdd about 12 ns after en falls (typ) |

With vlo at vss the running LO swings the switch gates about 0 V (239 to 243 mV peak at every corner), well below threshold. vbld at vdd turns the bleed off, and with M1's gate at vss the t nodes float between off devices. Their peaks lie at 0.09 to 0.53 V over the corners, where a gate at 0.24 V cannot turn a switch on. The reference strings in the load block hang from vdd with their sinks off, so ref and tlo rise to vdd and draw no current.

With en high the switches are off and add only their junction and gate capacitance to nodes that are already decoupled by 0.6 pF or more.

## Benches

benches/standby.sp holds en low from a PWL source through 1 kohm, runs the LO with the RF sources at rest, and starts the transient from the off state's operating point. The reference is fed from a supply of its own, so the vdd current is the IP's alone. meas/standby.py takes the mean vdd current over 40 LO periods from 8 to 15.8 ns, once with the reference off (standby_ua) and once with 100 uA into iref (standby_ref_on_ua). It also prints the highest LO gate, RF gate, vlo and t-node voltages, the least vbld, and the iref pin's voltage over the same window. It fails if en is not low. At slow_cold the off state's operating point needs ngspice's dynamic gmin stepping, which completes, and the rppd models print vmax warnings from its iterations; the transient's levels show the settled off state.

The window is short because the bench is read as an upper bound. From the off state's operating point the current rises for a few nanoseconds while the LO starts and the supply filter follows, peaks about 6.5 ns after the start at typ and fast_cold (3 ns at fast_hot), and then falls for hundreds of nanoseconds while the floating t nodes charge. Every standby row is a maximum, so the mean over a window after the peak bounds the settled current, provided that the current does not rise across the window. For the reference-off transient the bench therefore also prints the mean of each half of the window (standby_first_half_ua, standby_second_half_ua) and the second over the first (standby_drift_ratio), which the drift rows hold at or below 1. The ratio is printed rather than the difference, because signoff fails a figure that meets a lone maximum only by being negative. The window must hold an even number of LO periods, and the script fails otherwise.

At slow_hot and slow_cold the t nodes already sit at their settled level in the operating point (390 and 503 mV), so nothing falls. There the current rises from the start with a time constant of about 5 ns, while vbld and vlo settle by a few microvolts through their switches, and it is flat from about 30 ns on. Over the bench's window the ratio reads 1.0001 at slow_hot and 1.059 at slow_cold, so the window's mean lies a little below the settled current at these two corners, where it is 0.32 uA at slow_hot and 1.2 nA at slow_cold against a limit of 10 uA (extracted, the bench as it is now, run by `signoff sim CONFIG standby --corner typ,slow_hot,slow_cold,fast_cold,fast_hot` on a copy of the configuration). The drift rows are therefore set at typ, fast_cold and fast_hot, and at fast_hot with 1.32 V, and the settled record below gives the settled current at every standby condition.

The bench runs at reltol 3e-4, set in the deck for both transients, with a largest step of 20 ps, and each transient takes about 3,500 time points. The choice and its reference runs are recorded in Transient step, window and tolerance of each bench, section Standby.

`make standby-settled` runs benches/standby_settled.sp, the same circuit with the reference off in one transient of 1420 ns at the bench's step and tolerance, at every standby condition, beside the standby bench itself. meas/standby_settled.py takes the mean over back-to-back windows of 100 ns from 20 ns and prints the last one as settled_ua, provided it lies within 1% of the one before. Otherwise it prints no figure, and the target fails and leaves the note as it was, as it does when any run is missing. Because the current still falls, a settled figure taken this way lies at or slightly above the final current.

benches/wake.sp starts from the off state's operating point with the LO and a -40 dBm RF tone running and 100 uA into iref. en rises after 4 IF periods, with a 100 ps edge through 1 kohm, and the run continues for 300 ns after the edge. meas/wake.py finds en's edge at half the supply and fits each whole 300 MHz period after it with a tone and a straight line (the line takes up any level drifting while the bias settles). The settled amplitude is the mean of the last 10 periods. wake_ns is the time from the edge to the end of the last period that lies outside 0.5 dB of it. The script prints no figure and exits non-zero if fewer than 100 ns of record follow that point (which includes an amplitude that never settles), if the period before the edge already lies within the band, or if any vector is missing.

The wake bench runs at tmax 50 ps, reltol 5e-3 and trtol 50, set in the deck for that run alone, and takes about 36,000 time points a corner. At that tolerance the LO's PWL corners set the step, and the wake time agrees with a reference at 5 ps, reltol 1e-4 and 513.6 ns at typ and slow_cold and reads one IF period later at fast_cold. The settled amplitude (settled_if_mv) then reads about 0.7 dB low, an error common to the whole record, so it must not be read as a gain. The choice and its reference runs are recorded in Transient step, window and tolerance of each bench, section Wake. Earlier, at reltol 1e-3 and 1e-4 on a 120-period form of the run, the wake time was the same 126.7 ns at typ, and a band of 0.25 dB instead of 0.5 dB lengthened the wake by 3 to 7 ns at every corner (typ 126.7 to 133.3 ns, slow_cold 180.0 to 183.3 ns).

A wake longer than 200 ns leaves less than 100 ns of record and prints no figure, so the row then fails rather than passing unmeasured.

## Results

Every figure below is from the schematic (core, bias, IF buffer and inductors, with M1 in 24 fingers of 3.75 um), run by `signoff sim signoff/thetamix.toml standby --schematic` and `signoff sim signoff/thetamix.toml wake --schematic` (all corners; standby also runs fast_hot at vdd = 1.32 V through the row's `at`). These runs were made while the core's layout was being redrawn, with Lg at 3.35 nH and M1's replica of two 5 um fingers; the sign-off figures on the extracted core are in the README.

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

## Settled standby current

This section is written by `make standby-settled` (meas/standby_settled.py) from the run folders build/runlength_b/settled/run and build/runlength_b/settled/high_supply, last on 2026-12-24. The rest of the note is written by hand.

Every figure is from the extracted core. The standby bench ran as CI runs it, and benches/standby_settled.sp ran a single reference-off transient from the same operating point, with the same supply filter and LO. Its mean current was taken over back-to-back windows of 100 ns from 20 ns, and the settled figure is the last window's mean, ending at 1420 ns. A run counts as settled when that mean lies within 1% of the window before it, and otherwise it prints no figure. The overstatement is the bench's standby_ua over the settled current, less one.

| Condition | standby_ua, bench (uA) | Settled (uA) | Overstatement (%) | Last window against the one before (%) | Time points, long run |
|---|---|---|---|---|---|
| typ | 0.15436 | 0.12421 | +24.27 | -0.2404 | 296,932 |
| slow_hot | 0.32099 | 0.32104 | -0.01 | -0.0000 | 296,930 |
| slow_cold | 0.0012098 | 0.0012964 | -6.68 | +0.0006 | 296,930 |
| fast_cold | 0.086234 | 0.057563 | +49.81 | -0.4731 | 311,415 |
| fast_hot | 4.8941 | 4.5375 | +7.86 | -0.0002 | 313,401 |
| fast_hot at 1.32 V | 5.4337 | 5.0904 | +6.74 | -0.0002 | 311,172 |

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

- The first standby bench fed vdd straight from its source, and took the mean of a current that swings 7 uA at the LO rate. The integration error then read as current: at typ 0.174 uA against 0.154 uA with the supply filtered, and at slow_cold 0.022 against 0.0011 uA, where a slightly larger error could have turned the mean negative and voided the run. The bench now feeds vdd through 10 ohm with 100 pF at the pin.
- The first wake run named its edge time tedge, which benches/lo_drive.inc also defines (the LO's 50 ps edge). The include came later and won, so en rose at 50 ps and the post script found no off period before the edge. The bench now names it twake.
