# CI simulation cost

Written by `make cost` from build/signoff/core, build/signoff/thetamix, build/current_density/run on 2026-12-24 on vm (AMD EPYC, nproc 8).

The count is every accepted transient time point from t = 0, read from the `rusage accept` line that follows each transient in the ngspice logs of these folders. The decks of the Verilog-A model alone (model_conversion.sp, model_twotone.sp) are left out. Every row names the netlist its runs were given, from the run's cells.spice.

## Total

| Folder | Written by | Deck runs | Time points |
|---|---|---|---|
| build/signoff/core | signoff run of core, PASS | 5 | 0 |
| build/signoff/thetamix | signoff run of thetamix, PASS | 127 | 1,232,491 |
| build/current_density/run | signoff sim, no verdict | 16 | 44,982 |
| all | | 148 | 1,277,473 |

The job's total of 1,277,473 time points is 98.3% of the budget of 1,300,000, so it is within the budget.

## Processor time

The processor time is that of the whole CI job, from bash's `times` in build/ci-times.txt.

| Part | User (s) | System (s) |
|---|---|---|
| the job's shell | 0.0 | 0.0 |
| its children | 4970.5 | 40.5 |

In all 83.5 processor-minutes. They include setup, tests, layout, DRC, LVS, extraction and the runs of the model alone, so the 65 processor-minutes a million time points that they give is an upper bound.

## build/signoff/core

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | sparam | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
| crossed_lo_layout | | | | 0 | | | | 0 | 0% |

14 other logs (post scripts, commands, patches, layout tools) hold no simulation.

## build/signoff/thetamix

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | compression | run.sp | extracted core | 1 | 20,356 | 20,356 | 20,356 | 20,356 | 1.6% |
|  | conversion | run.sp | extracted core | 15 | 9,856 | 11,948 | 13,220 | 179,213 | 14.0% |
|  | idle | run.sp | extracted core | 31 | 12,408 | 12,465 | 12,803 | 386,430 | 30.2% |
|  | model | conversion.sp | extracted core | 5 | 12,042 | 12,403 | 12,879 | 62,017 | 4.9% |
|  | model | fit_buffer.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_follower.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_gm.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_op.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_tnode.sp | extracted core | 5 | 17,337 | 17,849 | 18,544 | 89,247 | 7.0% |
|  | model | sparam.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | noise | run.sp | extracted core | 5 | 12,046 | 12,405 | 12,877 | 62,024 | 4.9% |
|  | powerup | run.sp | extracted core | 5 | 36,895 | 38,051 | 38,523 | 190,254 | 14.9% |
|  | sparam | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | stability | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | standby | run.sp | extracted core | 9 | 3,981 | 5,993 | 7,198 | 53,940 | 4.2% |
|  | wake | run.sp | extracted core | 5 | 36,011 | 36,139 | 36,357 | 180,696 | 14.1% |
| bleed_pullup_on_enb | conversion | run.sp | extracted core | 1 | 8,314 | 8,314 | 8,314 | 8,314 | 0.7% |
| cex_decade_slip | sparam | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
| servo_inputs_swapped | stability | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |

Left out, the Verilog-A model alone: model_conversion.sp of model, 5 runs; model_twotone.sp of model, 5 runs.

97 other logs (post scripts, commands, patches, layout tools) hold no simulation.

## build/current_density/run

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | current_density | run.sp | schematic | 16 | 2,720 | 2,811 | 2,929 | 44,982 | 3.5% |

16 other logs (post scripts, commands, patches, layout tools) hold no simulation.
