Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below was shown with a failing case, and the plan was mended before the limits were locked. The table carries each finding by its number, with the test or run that covers it and its state in this release. Every figure quoted is from the schematic, simulated by the named bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - 1
     - M1 at 20 um and 3 mA is velocity-saturated (gm/id 4 to 5), so gain and match miss at typ and slow_hot.
     - fatal
     - M1 in moderate inversion, sized from a gm/id sweep at VDS = 0.3 V. On this kit gm/id = 8.5 falls at 35 uA/um (tt) and 29 uA/um (ss, 85 C), so M1 is 90 um.
     - ``make gmid`` (tt 27 C and ss 85 C, recorded in the gm/id note and doc/gmid.png); conversion bench at slow_hot, 9.8 dB. Done.
   * - 2
     - At 150 uA/um M1 is in triode at slow_cold with the tail at 0.25 V.
     - serious
     - Moderate inversion and the rule t - VDSAT(M1) >= 0.1 V at slow_cold.
     - The conversion bench prints VDS - VDSAT of M1, a switch and a buffer tail at balance at every corner: M1 103 mV at slow_cold, 116 mV at slow_hot. Done.
   * - 3
     - At -20 dBm the quad current exceeds the switch current for a quarter of each cycle, so compression fails at typ.
     - fatal
     - Switch current of 1.0 mA a side, 1.25 times the planned peak quad current.
     - Compression bench at typ: 0.73 dB, met. It also prints the least current of each pair, 27 uA, so the pairs reach cut-off at the crest: Gm is about 40% above the plan because Ct is 0.23 pF, and the plan's 25% margin is not kept. Open.
   * - 4
     - A 1/20 replica of M1 sets the switch current with 47% sigma, and the LO moves it by +22 to +45%.
     - fatal
     - Replica removed. A slow servo holds the load drop to an rppd reference made from iref.
     - stability and powerup benches at every corner (74 to 85 degrees, drop within 4.4%), done. Conversion at slow_cold with the LO 3 dB above and below nominal: 12.2 and 10.2 dB against 11.9 dB, so the 0.5 dB aim is missed (LO drive note). Switch current over 30 mismatch samples: not run. Open.
   * - 5
     - The offset average sits inside the IF coupling time constant, and the LO starts at one rail.
     - minor
     - The LO starts at its crossing level, the coupling is short and the mean is taken over whole periods after settling.
     - Offset bench: the LO starts at the crossing, the coupling is 3 ns (raised from 2 ns for noise, IF noise note) and the mean runs over four IF periods from 20 ns; sigma 2.3 mV over 30 samples. The run at two window lengths is not done. Open.
   * - 6
     - slow_hot with wcs rppd raises R_L and hides the lowest gain.
     - minor
     - slow_hot uses res = bcs.
     - The corner table of the locked limits, in every row. Done.
   * - 7
     - Kind models runs no DRC or LVS, so a faulty drawn core would pass.
     - serious
     - The drawn core gets its own configuration of kind analog.
     - signoff/core.toml with the core layout. Not built, open (pending: layout).
   * - 8
     - The supply current reads negative, so it passes a maximum by its sign.
     - minor
     - The current bench prints a positive figure.
     - meas/current.py prints -mean(i(vdd)) and fails on a positive mean (pytest). Current bench at typ: 10.4 mA. Done.
   * - 9
     - A deck of .noise analyses has no gain to refer noise through.
     - serious
     - The noise bench runs its own short transient.
     - Noise bench; the post script fails when the gain is missing (pytest). Done.
   * - 10
     - The noise formula folded source and transconductor inconsistently and took the source at the corner temperature.
     - serious
     - Source in signal and image bands, pi^2/4 on the internal RF-stage noise, source at 290 K, a low-gm bleed.
     - Noise bench prints each contribution at every corner; pytest of the combination on a hand-worked case. The bleed is 14% of the RF-stage noise at typ; its length is bounded by vbld at slow_hot (bleed note). Done.
   * - 11
     - The model's only nonlinearity is the cubic, so its IIP3 cannot fail.
     - serious
     - A switch-pair current floor and load headroom in the model, fitted from large-signal benches.
     - model_iip3 and the transistor two-tone target. The model is not built, open (pending: model).
   * - 12
     - The model's current divider leaves out C_t and g_ds1 and reads 1.6 dB high.
     - serious
     - The t node as g_bleed + g_ds1 + jwC_t from an .ac bench.
     - model_gain at every corner. The model is not built, open (pending: model).
