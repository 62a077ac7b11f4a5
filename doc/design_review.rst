Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below was shown with a failing case, and the plan was mended before the limits were locked. The first cut, with every block as transistors, was then reviewed by simulation, and findings 13 to 18 come from that review. Findings 19 to 24 come from a review of the signed-off release with the core drawn, which simulated small decks of its own and read the netlists, the layout script and the sign-off logs. Findings 25 to 28 come from a review of the release with the redrawn core and the power-down mode, and findings 29 to 33 from a review of the plan for the steps after it. The table carries each finding by its number, with the test or run that covers it and its state in this release. Each figure quoted names its bench and says whether it comes from the schematic or from the extracted core (the drawn core of signoff/core.toml, simulated by signoff/thetamix.toml). Since findings 30 and later were closed, signoff/thetamix.toml simulates the bias block and the buffer from their layouts as well, and figures taken then say extracted blocks.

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
     - The conversion bench prints VDS - VDSAT of M1, a switch and a buffer tail at balance at every corner, read from one-finger probes held at the real devices' terminal voltages because the extracted core renames its devices. Extracted core: M1 100.6 mV at slow_cold, 112 mV at slow_hot. Done.
   * - 3
     - At -20 dBm the quad current exceeds the switch current for a quarter of each cycle, so compression fails at typ.
     - fatal
     - Switch current of 1.0 mA a side, 1.25 times the planned peak quad current.
     - Compression bench, extracted core: 0.64 dB at typ, met. It also prints the least current of each pair at the -20 dBm crest: 78 uA at typ, 87 uA at slow_hot, 31 uA at slow_cold, 91 uA at fast_cold and 107 uA at fast_hot, and 29 to 109 uA over the crossings. The pairs near cut-off because Gm is about 40% above the plan (Ct is 0.23 pF), so the plan's 25% margin is not kept. Open (pending: review-3).
   * - 4
     - A 1/20 replica of M1 sets the switch current with 47% sigma, and the LO moves it by +22 to +45%.
     - fatal
     - Replica removed. A slow servo holds the load drop to an rppd reference made from iref.
     - stability and powerup benches at every corner, done (figures in the README). Switch-pair current over 30 mismatch samples with the LO running (make records, schematic): 1.14 and 1.10 mA mean at typ with sigma 0.04 and 0.06 mA, 1.02 and 0.99 mA at slow_hot, done. Conversion at slow_cold with the LO 3 dB below and above nominal: 11.36 and 10.41 dB against 11.50 dB (extracted core), so the 0.5 dB aim is missed by the upper level (LO drive note). Open (pending: review-4).
   * - 5
     - The offset average sits inside the IF coupling time constant, and the LO starts at one rail.
     - minor
     - The LO starts at its crossing level, the coupling is short and the mean is taken over whole periods after settling.
     - Offset bench: the LO starts at the crossing, the coupling is 3 ns (raised from 2 ns for noise, IF noise note) and the mean runs over four IF periods from 20 ns; sigma 2.5 mV over 30 samples. Over one and over four IF periods (make records, schematic) the sigma is 2.486 mV at both, and no sample moves by more than 0.04 mV. Done.
   * - 6
     - slow_hot with wcs rppd raises R_L and hides the lowest gain.
     - minor
     - slow_hot uses res = bcs.
     - The corner table of the locked limits, in every row. Done.
   * - 7
     - Kind models runs no DRC or LVS, so a faulty drawn core would pass.
     - serious
     - The drawn core gets its own configuration of kind analog.
     - signoff/core.toml runs DRC, LVS, extraction and s11 on the drawn core (layout/core.py), and the crossed-LO patch of the layout script fails lvs there. Done.
   * - 8
     - The supply current reads negative, so it passes a maximum by its sign.
     - minor
     - The current bench prints a positive figure.
     - meas/current.py prints -mean(i(vdd)) and fails on a positive mean (pytest). Current bench at typ: 9.0 mA (extracted core). Done.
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
     - The model's switch pair follows a square law from its sources that never carries negative current, each switch leaves saturation as its drain nears its source, and M1's cubic and the followers' cubic come from DC sweeps of the extracted blocks (model fitting note). model_iip3 at every corner: -7.75 dBm at worst (slow_cold); compression at -20 dBm 0.32 dB at typ against the transistors' 0.71 dB (CI run, extracted blocks). On the released drawing the extracted transistors' IIP3 lies below the model's at every corner: the model leaves out products already present at M1's gate, part of the quad's and the followers' mixing with the LO ripple (model fitting note). Done; the gap is open as finding 21.
   * - 12
     - The model's current divider leaves out C_t and g_ds1 and reads 1.6 dB high.
     - serious
     - The t node as g_bleed + g_ds1 + jwC_t from an .ac bench.
     - The t node keeps its admittance and the switch pairs' share as measured by test currents in a transient with the LO running (fit_tnode), because at balance the pairs conduct more than over an LO cycle. model_gain at every corner: model less extracted transistors -0.14 to +0.08 dB. Each attempt is in the model fitting note. Done.
   * - 13
     - The four first corners missed the least-gain case, ff at 85 C and 1.08 V with bcs passives: 9.15 dB and an NF estimate of 10.0 dB on the first cut.
     - serious
     - A fifth locked corner, fast_hot.
     - Every row at fast_hot in both limits files. Extracted core: 9.63 dB, 8.77 dB with the LO 3 dB up, NF 10.15 dB. Done.
   * - 14
     - Supply current over 30 samples at typ spread from 9.42 to 11.52 mA, because M1's bias was copied 36 to 1 from one small diode.
     - serious
     - M1's gate bias from a replica of two of M1's own 5 um fingers fed with 350 uA from the pmos master, and a long reference diode.
     - Stretch row supply_current_mismatch: 8.75 to 9.52 mA over 30 samples at typ (extracted core), 9.0 mA nominal. Done (supply current note).
   * - 15
     - With the LO running at slow_hot the servo's output sink was in triode and vbld fell to 0.14 to 0.19 V, and the powerup bench ran only with the LO at rest.
     - serious
     - A 16 um output sink, and the powerup bench ramps the supply with the LO at rest and running and prints the worse error with vbld and the sink's VDS less VDSAT.
     - servo_startup at every corner. Over 30 samples at slow_hot with the LO running (make records, schematic) the drop error is at most 4.22%, vbld 0.29 to 0.34 V and the sink keeps 138 to 183 mV. The bleed pair was not widened because vbld already holds 0.25 V and its drain would load the t nodes (servo sink note). Done.
   * - 16
     - With the LO 3 dB above nominal the gain fell to 7.74 dB at fast_hot, because vlo was a fixed drop from vdd and the on switch went into triode at the LO crest.
     - serious
     - vlo from a string of 18 load strips and a switch replica, so it follows the load drop and the switches' threshold, and a MIM divider at the LO gates that sets their swing.
     - Locked row conversion_lo_drive: at least 8.52 dB over every corner at lo_amp 0.212 and 0.424 V (extracted core). Each attempt is in the LO drive note. Done.
   * - 17
     - The 15 fF estimate on each t node was low for the drawn net, and each 10 fF costs about 0.18 dB.
     - serious
     - A layout that abuts M1, the bleed drains and the quad, with short Metal3 trunks. The estimate was raised to 30 fF and fast_hot rerun before extraction (9.87 dB, 8.59 dB with the LO 3 dB up).
     - core.wiring_fF in signoff/core.toml: 101 fF over all nets, 28.7 fF on t_p and 28.5 fF on t_n. Every row on the extracted core at every corner. Done.
   * - 18
     - The crossed LO and the Cex slip, if made in the schematic, cannot fail once the quad is drawn.
     - serious
     - The crossed LO as a patch to the layout script, the servo's inputs swapped in the bias block, and the Cex slip in both views.
     - [[fault]] crossed_lo_layout fails lvs in signoff/core.toml, servo_inputs_swapped fails servo_startup in signoff/thetamix.toml (servo_stability since finding 29), and cex_decade_slip (both Cex 80 um wide in cells/gm.spice, which layout/core.py draws from) fails s11 in signoff/thetamix.toml (-1.7 dB at typ). Under that slip the model's fitted c_in moves from 0.26 to 0.72 pF (model fitting note). Done.
   * - 19
     - The drawn core broke the kit's current-density limits (SG13G2 Process Specification, section 2.15): each t node left M1's 0.2 um Metal2 drain bar through one Via2 into a 0.3 um Metal3 trunk carrying 3.11 mA at fast_cold, against 0.4 and 0.6 mA, and M1's finger strips carried 96% of the narrow Metal1 limit.
     - serious
     - M1 in 24 fingers of 3.75 um, bars that widen only where the current adds up, risers of via arrays at their middle, Metal3 trunks of 2.1 and 1.25 um, and the straps sized in layout/core.py from design currents a few percent above the fast_cold figures. M1's gate replica copies three of the new fingers.
     - ``make current-density``: every strap, finger strip, contact group and via group at or under 80% at fast_cold with the LO running, worst 76.8% (current-density note). signoff has no such check, so the record stands in and is listed in signoff/pending. t nodes 30.9 and 30.4 fF against 28.7 and 28.5 fF before. Extracted core at slow_hot and fast_hot: gain 9.94 and 10.14 dB, with the LO 3 dB down and up 9.28/9.27 and 9.38/9.30 dB, NF 10.29 and 9.98 dB. Done.
   * - 20
     - The servo compared the load drop with a reference string in the bias block, on another vdd than the loads, and M1's gate replica shared vss with the bias block, so a few ohms of supply wiring moved the switch current.
     - serious
     - Both strings drawn with the loads in the core, hung from the loads' vdd strap in the same strip width and orientation; the replica's source on M1's return (port sret).
     - ``make supply-wiring`` (schematic, 2 ohm in vdd and in vss between the core and the bias block): the drop error moves by 0.14 and 0.21 points at slow_cold and slow_hot, against 2.30 and 2.86 points with the strings in the bias block; least pair current at the -20 dBm crest 19.3 and 64.0 uA, compression 0.86 and 0.62 dB (supply-wiring note). Done.
   * - 21
     - The model's IIP3 reads above the transistor two-tone at every corner, and the -8 dBm stretch was stated as met from the model while the transistors miss it.
     - serious for the datasheet, minor for the binding row
     - The documents state that the model's IIP3 is the specification's figure and that the transistors miss the stretch. The model's third-order terms are still to be fitted from two-tone block benches.
     - The README and the datasheet say that on the released drawing the extracted transistors' IIP3 lies below the model's and misses the -8 dBm stretch at every corner, and give the model's IIP3 as the specification's figure. Open (pending: review-21, stretch-iip3).
   * - 22
     - A standby aim set only at typ, where leakage is least, says nothing of ff at 85 C and 1.32 V.
     - minor to serious
     - Standby current bounded at every corner and at fast_hot with 1.32 V as well as at typ.
     - Rows standby_current (typ, 1 uA), standby_current_hot (every corner, 10 uA) and standby_current_high_supply (fast_hot at 1.32 V, 10 uA), standby bench on the extracted core: 0.152 uA at typ, at most 4.79 uA over the corners, 5.34 uA at 1.32 V. Done.
   * - 23
     - The input match was centred at 5.05 to 5.25 GHz, below the band, costing gain and NF at the corners with least margin.
     - minor
     - Lg retuned from 3.6 to 3.22 nH on the extracted core, with its comment.
     - ``make match MATCH_VIEW=extracted``: the minimum at typ at 5.404 GHz, at 5.31 to 5.52 GHz over the corners; s11 -23.2 dB at worst (match note). Noise and conversion at slow_hot and fast_hot as in finding 19. Done.
   * - 24
     - In power-down a reference current left on cannot flow through the reference diode with its gate at vss; the gate-bias settling is longer than its time constant; the servo loop was read only with the LO at rest.
     - minor
     - A switch from the iref pin to vss that carries the reference current; the wake measured as a settling time; the loop gain read with the LO running by injection at the servo amplifier's gate.
     - Standby bench with the reference off and on (iref pin at 13 to 22 mV with 100 uA, supply current unchanged within 0.12 uA). Wake bench at every corner: 93 to 180 ns against 2000 ns. ``make servo-loop`` at every corner (schematic, since it parts the amplifier's input device line in a copy of the bias netlist): with the LO running the unity-gain frequency moves by -1.5 to -4.4% and the phase margin by -0.1 to +0.4 deg, the least 74.6 deg at fast_cold, against 74.4 deg from the stability bench on the schematic and 70.6 deg on the extracted blocks (servo-loop note, CI run). Done.
   * - 25
     - The current-density record took its currents at fast_cold only. At ff, 85 C, 1.32 V with the LO 3 dB above nominal M1 carries 3.45 mA and each bleed side 2.21 mA, and 20 pieces exceed 80% (bleed drain bars 84.2%).
     - serious
     - Straps sized for the worst condition over ss and ff, -20 and 85 C, 1.08 and 1.32 V, the LO nominal and 3 dB above, in the redraw that resizes the t node.
     - ``make current-density`` runs the current-density bench at all 16 of those conditions (schematic currents, a generated configuration of eight corners and two LO levels), takes each piece at its worst run and names the condition, and fails CI on a piece over 80% or a run that is missing, unsettled or unread. layout/core.py sizes for 3.5 mA in M1 and 2.25 mA in a bleed device (ff, 85 C, 1.32 V, the LO 3 dB above). On the resized core all 177 pieces are within 80%, the worst M1's finger strips at 79.1% at that condition, after M1's replica feed was trimmed by 1.25% because a reference run read them at 80.003% (current-density and density-range notes). With the bias block and buffer drawn the record covers all three blocks, 459 pieces, with en high and with en low and a reference current left on, the worst M1's source strips at 79.0%, the bias block's at 61.7% and the buffer's at 73.6%. signoff has no current-density check, so the record stands in for it (pending: current-density, a tool row). Done.
   * - 26
     - In standby vlo sits at vss, so the running LO takes the switch gates to -0.33 V with their drains at vdd: 1.659 V gate-drain at ss, -20 C, 1.32 V with the LO 3 dB above, against the 1.6 V of the lv MOS cards. The standby reading is also taken before the off state settles.
     - serious
     - The LO bias parked above vss, or an equivalent, with the standby rows still met; the standby window as an upper bound (finding 32).
     - vlo is parked at the foot of four matched diode-connected nmos hung from enb, at about 0.21 of the supply. The standby bench prints stress_v, the largest gate-drain, gate-source and gate-bulk voltage of the core's switches and transconductors from their node voltages, on its reference-off transient. The row standby_stress holds it to 1.6 V at slow_cold, fast_cold and fast_hot with 1.32 V and the LO 3 dB above nominal. Before the park it read 1.653 to 1.660 V at every corner there, and on the resized core it reads 1.388 to 1.491 V (extracted, standby bench). The conversion bench prints the on-state figure, at most 1.47 V (a switch's gate-bulk at fast_cold with the LO 3 dB above). The standby and wake rows are still met, and the drift row holds at typ, slow_hot and fast_hot (finding 32; power-down note). Done.
   * - 27
     - CI's job wrote 3.53 million transistor-level time points and took 49 minutes and 277 processor-minutes on 8 cores, so a 2-core machine runs past CI's 120 minutes.
     - serious
     - One idle bench for the offset and supply-current rows and one model bench for every model row; each transient's step, window and tolerance cut to the cheapest that agrees with a reference run; the swapped-servo fault moved to the stability row.
     - Run-length note (each cut against its reference, cuts not made listed) and ``make cost`` in CI (ci-cost note): the job on a fresh clone wrote 1,210,042 points (93% of the 1.3 million budget) and took 9 minutes 10 seconds and 60.8 processor-minutes on 8 cores, every row, corner, sample and fault kept. Done.
   * - 28
     - The split at t costs more gain than planned: the model fitted at typ has c_t = 0.32 pF and g_node = 3.76 mS against g_sw = 8.72 mS, so the pair takes about 0.53 of the RF current at 5.4 GHz.
     - minor now, the next lever for margin
     - The t node's capacitance and conductance reduced by sizing, with a record of each attempt.
     - M1's drain admittance proved the largest part of the node: the t swing returns through Cgd and the resonant gate network as about 124 fF and 1.2 mS at typ. The bleed and switch widths gave little, so M1 is neutralized by a 4.3 um MIM square from each drain to the other gate. The bleed pair went to 40 um at 0.13 um to hold the t wiring within 30 fF, and the LO shunt to 5.5 um to re-centre the LO drive. The model bench prints the fitted c_t, g_node and g_sw at every corner. At typ they are 0.235 pF, 2.66 mS and 8.73 mS, a split of 0.63 (-4.0 dB). At slow_hot the gain is 12.87 dB and the noise figure 9.73 dB, against aims of 10.5 dB and 9.8 dB (extracted, CI run; t-node note, with every attempt). Done.
   * - 29
     - The stability bench printed 180 degrees plus the loop's phase at unity gain, so a loop of the wrong sign read about 259 degrees and passed, and at two corners its measure found no crossing and voided the run.
     - serious
     - The loop's sign read from its real part at 1 kHz, the phase taken as its change from there, the crossing found by a loop in the control block with no measure that can fail, and -180 degrees printed when there is none.
     - ``signoff sim signoff/thetamix.toml stability`` at every corner: 74.3 to 85.1 degrees on the extracted core. On a copy patched with the swapped servo inputs: -101.2 degrees at typ and -180 degrees at the other four corners (stability-sign note). The fault servo_inputs_swapped now names servo_stability. Done.
   * - 30
     - Once the bias block and buffer are simulated from their layouts, the faults that patch only cells/bias.spice reach no simulated netlist, and the by-name reads in powerup.sp and conversion.sp void their runs.
     - serious
     - Each bias fault planted in both views, replica probes in place of by-name reads, before thetamix.toml takes the drawn blocks.
     - The bias block and the buffer are drawn (layout/bias.py, layout/ifbuf.py) and signoff/thetamix.toml simulates every block from its layout. layout/bias.py draws every gate on the net that cells/bias.spice gives its device, so the two bias faults keep their netlist patch and name ``build = "make layout"``; the rebuilt drawing carries the fault and still matches its netlist. Both are caught on the extracted blocks: servo_stability at -180 degrees at every corner and conversion_typ at 4.88 dB (CI run). powerup.sp and conversion.sp read a replica finger of the servo sink and of a buffer tail, held by E sources at the real device's terminal voltages (311.30 against 311.27 mV by name for the sink margin at typ on the schematic). ``make records`` and ``make servo-loop`` stay on the schematic and say so in their notes (the pairs bench reads the switch currents by name, and the servo-loop record patches the amplifier's device line). Every bench runs at every corner on the three extracted blocks, and each block's own configuration catches one slip in its layout script by LVS. Done.
   * - 31
     - The plan's budget of 2.0 million points was about 157 processor-minutes, not 80, and the count left out runs outside signoff and points before a transient's first saved time.
     - serious
     - Budgets of 1.3 million points after the cut and 1.6 million with the blocks drawn, counted from t = 0 over every transistor-level transient that CI starts, with the job's processor time beside the count.
     - ``make cost`` counts "Accepted timepoints" that ``rusage accept`` prints after every transient, fails on a transient with no reading, an unknown ngspice log or a count over the budget, and records the processor time that .ci/run takes from bash's times. Done.
   * - 32
     - A settled standby reading does not fit the budget: at typ the mean still falls 0.1% a nanosecond after 25 ns.
     - serious
     - The short window from the off state's operating point read as an upper bound, with a row that holds the window's second half at or below its first; settled values recorded outside CI.
     - Rows standby_drift (typ, slow_hot, fast_hot) and standby_drift_high_supply (fast_hot at 1.32 V), 0.989 to 0.999 on the resized extracted core; ``make standby-settled`` (power-down note): on the resized core the window reads 44% above the settled current at typ, 11% at slow_hot, 4.2% at fast_hot and 0.3% and 0.03% at slow_cold and fast_cold. With the LO bias parked (finding 26) and the resized core the ratio falls at slow_hot too (0.998), which the row now holds. At slow_cold and fast_cold the t nodes settle within the window's first nanoseconds and the current is flat within the integration error (1.0013 at slow_cold; 0.999997 and 1.00002 at fast_cold in two runs), so those corners are left out of the drift row and their settled current is recorded instead (pending: standby-drift-flat). fast_cold was held by the row in the previous release. Partly done.
   * - 33
     - Sizing the t node last would redo the straps, the LO gate divider, the records, the model's fitted g_sw, g_node and c_t, and anything published from them.
     - serious
     - The t-node sizing directly after the cost cut, in the same redraw as the range's straps, with each t node held to 30 fF of wiring.
     - The resize and the redraw for the range's straps were made together. ``make tnode-wiring`` reads each t node's wiring from the core's extracted netlist in CI and fails over 30 fF: 29.7 fF on t_p and 29.6 fF on t_n (tnode-wiring note). The LO gate divider and the model's fitted t node follow the resized core. ``make crossings`` was rerun on the three extracted blocks (every row met at every crossing, crossings note) and ``make records`` on the schematic of the drawn IP (mismatch-records note). Done.
