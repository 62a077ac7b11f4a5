# CI simulation cost

Written by `make cost` from build/signoff/core, build/signoff/thetamix on 2026-12-24 on vm (AMD EPYC, nproc 8).

The count is every accepted transient time point from t = 0, read from the `rusage accept` line that follows each transient in the ngspice logs of these folders. The decks of the Verilog-A model alone (model_conversion.sp, model_twotone.sp) are left out. Every row names the netlist its runs were given, from the run's cells.spice.

## Total

| Folder | Written by | Deck runs | Time points |
|---|---|---|---|
| build/signoff/core | signoff run of core, PASS | 5 | 0 |
| build/signoff/thetamix | signoff run of thetamix, PASS | 124 | 1,210,042 |
| all | | 129 | 1,210,042 |

The job's total of 1,210,042 time points is 93.1% of the budget of 1,300,000, so it is within the budget.

## Processor time

The processor time is that of the whole CI job, from bash's `times` in build/ci-times.txt.

| Part | User (s) | System (s) |
|---|---|---|
| the job's shell | 0.0 | 0.0 |
| its children | 3620.0 | 29.6 |

In all 60.8 processor-minutes. They include setup, tests, layout, DRC, LVS, extraction and the runs of the model alone, so the 50 processor-minutes a million time points that they give is an upper bound.

## build/signoff/core

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | sparam | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
| crossed_lo_layout | | | | 0 | | | | 0 | 0% |

14 other logs (post scripts, commands, patches, layout tools) hold no simulation.

## build/signoff/thetamix

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | compression | run.sp | extracted core | 1 | 19,670 | 19,670 | 19,670 | 19,670 | 1.6% |
|  | conversion | run.sp | extracted core | 15 | 9,264 | 11,409 | 12,900 | 171,134 | 14.1% |
|  | idle | run.sp | extracted core | 31 | 12,263 | 12,407 | 12,709 | 384,605 | 31.8% |
|  | model | conversion.sp | extracted core | 5 | 11,140 | 11,707 | 12,251 | 58,533 | 4.8% |
|  | model | fit_buffer.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_follower.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_gm.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_op.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_tnode.sp | extracted core | 5 | 19,832 | 20,161 | 20,477 | 100,804 | 8.3% |
|  | model | sparam.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | noise | run.sp | extracted core | 5 | 11,140 | 11,707 | 12,251 | 58,534 | 4.8% |
|  | powerup | run.sp | extracted core | 5 | 36,258 | 37,363 | 37,953 | 186,814 | 15.4% |
|  | sparam | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | stability | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | standby | run.sp | extracted core | 6 | 6,706 | 6,868 | 7,048 | 41,211 | 3.4% |
|  | wake | run.sp | extracted core | 5 | 35,908 | 36,126 | 36,495 | 180,632 | 14.9% |
| bleed_pullup_on_enb | conversion | run.sp | extracted core | 1 | 8,105 | 8,105 | 8,105 | 8,105 | 0.7% |
| cex_decade_slip | sparam | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
| servo_inputs_swapped | stability | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |

Left out, the Verilog-A model alone: model_conversion.sp of model, 5 runs; model_twotone.sp of model, 5 runs.

94 other logs (post scripts, commands, patches, layout tools) hold no simulation.
