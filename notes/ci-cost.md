# CI simulation cost

Written by `make cost` from build/signoff/bias, build/signoff/core, build/signoff/ifbuf, build/signoff/thetamix, build/current_density/run on 2026-12-24 on vm (AMD EPYC, nproc 8).

The count is every accepted transient time point from t = 0, read from the `rusage accept` line that follows each transient in the ngspice logs of these folders. The decks of the Verilog-A model alone (model_conversion.sp, model_twotone.sp) are left out. Every row names the netlist its runs were given, from the run's cells.spice.

## Total

| Folder | Written by | Deck runs | Time points |
|---|---|---|---|
| build/signoff/bias | signoff run of bias, PASS | 30 | 0 |
| build/signoff/core | signoff run of core, PASS | 5 | 0 |
| build/signoff/ifbuf | signoff run of ifbuf, PASS | 5 | 0 |
| build/signoff/thetamix | signoff run of thetamix, PASS | 127 | 1,235,631 |
| build/current_density/run | signoff sim, no verdict | 16 | 44,644 |
| all | | 183 | 1,280,275 |

The job's total of 1,280,275 time points is 80.0% of the budget of 1,600,000, so it is within the budget.

## Processor time

The processor time is that of the whole CI job, from bash's `times` in build/ci-times.txt.

| Part | User (s) | System (s) |
|---|---|---|
| the job's shell | 0.0 | 0.0 |
| its children | 7775.4 | 51.0 |

In all 130.4 processor-minutes. They include setup, tests, layout, DRC, LVS, extraction and the runs of the model alone, so the 102 processor-minutes a million time points that they give is an upper bound.

## build/signoff/bias

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | servo_offset | run.sp | extracted bias | 30 | 0 | 0 | 0 | 0 | 0.0% |
| servo_pair_crossed_layout | | | | 0 | | | | 0 | 0% |

9 other logs (post scripts, commands, patches, layout tools) hold no simulation.

## build/signoff/core

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | sparam | run.sp | extracted core | 5 | 0 | 0 | 0 | 0 | 0.0% |
| crossed_lo_layout | | | | 0 | | | | 0 | 0% |

14 other logs (post scripts, commands, patches, layout tools) hold no simulation.

## build/signoff/ifbuf

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | ifbuf_gain | run.sp | extracted ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
| feed_stack_slip_layout | | | | 0 | | | | 0 | 0% |

9 other logs (post scripts, commands, patches, layout tools) hold no simulation.

## build/signoff/thetamix

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | compression | run.sp | extracted bias, core, ifbuf | 1 | 20,274 | 20,274 | 20,274 | 20,274 | 1.6% |
|  | conversion | run.sp | extracted bias, core, ifbuf | 15 | 9,742 | 11,804 | 12,972 | 177,065 | 13.8% |
|  | idle | run.sp | extracted bias, core, ifbuf | 31 | 12,643 | 12,691 | 12,757 | 393,411 | 30.7% |
|  | model | conversion.sp | extracted bias, core, ifbuf | 5 | 11,911 | 12,302 | 12,759 | 61,508 | 4.8% |
|  | model | fit_buffer.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_follower.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_gm.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_op.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | model | fit_tnode.sp | extracted bias, core, ifbuf | 5 | 17,231 | 17,757 | 18,469 | 88,786 | 6.9% |
|  | model | sparam.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | noise | run.sp | extracted bias, core, ifbuf | 5 | 11,911 | 12,299 | 12,761 | 61,495 | 4.8% |
|  | powerup | run.sp | extracted bias, core, ifbuf | 5 | 36,677 | 37,957 | 38,415 | 189,786 | 14.8% |
|  | sparam | run.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | stability | run.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
|  | standby | run.sp | extracted bias, core, ifbuf | 9 | 3,947 | 6,084 | 7,350 | 54,760 | 4.3% |
|  | wake | run.sp | extracted bias, core, ifbuf | 5 | 35,879 | 36,042 | 36,303 | 180,210 | 14.1% |
| bleed_pullup_on_enb | conversion | run.sp | extracted bias, core, ifbuf | 1 | 8,336 | 8,336 | 8,336 | 8,336 | 0.7% |
| cex_decade_slip | sparam | run.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |
| servo_inputs_swapped | stability | run.sp | extracted bias, core, ifbuf | 5 | 0 | 0 | 0 | 0 | 0.0% |

Left out, the Verilog-A model alone: model_conversion.sp of model, 5 runs; model_twotone.sp of model, 5 runs.

115 other logs (post scripts, commands, patches, layout tools) hold no simulation.

## build/current_density/run

| Fault | Bench | Deck | Netlist | Runs | Least | Mean | Most | In all | Share |
|---|---|---|---|---|---|---|---|---|---|
|  | current_density | run.sp | schematic | 16 | 2,719 | 2,790 | 2,827 | 44,644 | 3.5% |

16 other logs (post scripts, commands, patches, layout tools) hold no simulation.
