# Conversion gain against LO drive

Run: `signoff sim signoff/thetamix.toml conversion --corner CORNER --at lo_amp=...` (schematic). lo_amp is the peak of each LO side at its source, 0.3 V nominal. The plan asks for the gain to stay within 0.5 dB with the LO 3 dB above and below nominal at slow_cold. It does not.

| lo_amp | typ | slow_hot | slow_cold |
|---|---|---|---|
| 0.10 V | 6.98 dB | 5.10 dB | |
| 0.15 V | 9.94 dB | 8.09 dB | |
| 0.212 V (-3 dB) | 11.44 dB | 9.70 dB | 12.23 dB |
| 0.30 V (nominal) | 11.16 dB | 9.77 dB | 11.91 dB |
| 0.424 V (+3 dB) | 9.48 dB | 8.53 dB | 10.15 dB |

The gain peaks near 0.25 V. Above it the on switch goes into triode at the LO crest and lets IF current from the other pair back into the tail, so +3 dB costs 1.8 dB at slow_cold. The cause is the headroom left for the switches at 1.08 V once M1 has its 0.1 V margin (see the note on M1 headroom). This is open in the design review table.

## Gain at fast_hot with the LO 3 dB up

Failure: with the fifth corner (ff, 1.08 V, 85 C) the row conversion_lo_drive read 7.74 dB at lo_amp = 0.424 V, against its 8 dB floor (first cut, schematic, `signoff run signoff/thetamix.toml --only spec`). With the t-node wiring estimate raised from 15 to 30 fF, the figure was 7.43 dB.

Cause: the first LO bias held vlo at about 1.0 to 1.1 V at every corner, through a 1.1 kohm feed and a 6.3 kohm tail replica. The on switch leaves saturation at the LO crest once vlo + A - VTH rises above the output, where A is about 0.88 lo_amp at the gate. At ff the threshold is lowest, and at 1.08 V the output is lowest, so there the t nodes were switched through the triode switch into the outputs at 5.1 GHz, and acted as a switched capacitor of about 650 ohm across the IF.

Fix: vlo now follows what the switches need rather than a fixed drop from vdd. A string of the load's own rppd strip carries 100 uA from vdd, and a one-finger replica of the switches sits on top of it, so vlo = vdd - N strips + VGS(switch). Ten strips stand for the load drop (the servo holds the load to the ten-strip reference), and the rest set the switch VDS at balance. The string's strips track the load's resistance corner, and the replica tracks the switches' threshold. The count N trades the switch headroom at the LO crest against M1's 0.1 V margin at slow_cold.

Each attempt below ran the conversion bench at lo_amp = 0.212, 0.3 and 0.424 V with 30 fF on each t node (schematic, `signoff sim signoff/thetamix.toml conversion --corner C --at lo_amp=0.212,0.3,0.424`, scratch copy of the cells with the estimate).

| Attempt | M1 margin at slow_cold | slow_hot at 0.424 V | fast_hot at 0.424 V | Least gain at 0.212 V |
|---|---|---|---|---|
| first cut, 1.1 kohm over 6.3 kohm | 103 mV | 8.53 dB | 7.43 dB | 9.70 dB (slow_hot) |
| string of 21 strips | 72 mV | 8.89 dB | 9.11 dB | 9.59 dB (slow_hot) |
| string of 20 strips | 82 mV | 8.79 dB | 8.94 dB | 9.58 dB (slow_hot) |
| string of 18 strips (kept) | 101 mV | 8.57 dB | 8.59 dB | 9.55 dB (slow_hot) |

Each strip fewer raises the M1 margin at slow_cold by about 10 mV and costs about 0.12 dB at the hot corners with the LO 3 dB up. Eighteen strips keep both. The switch VDS at balance is then 0.42 V at typ. With the string at 18 strips every corner holds at least 8.57 dB over the three LO levels, and the typ gain at nominal LO is 11.51 dB.

The replica's 50 uA pmos feed enters triode at slow_cold, where vlo sits 0.09 V below vdd, and gives only 21 uA there. This lowers vlo by a few tens of mV, and the margins in the table include it.

## On the extracted core

Failure: on the drawn core (28.7 fF of wiring on each t node, and the extracted fingers' own junctions) the string of 18 strips gave 7.93 dB at slow_hot and 8.11 dB at fast_hot with the LO 3 dB up, about 0.6 dB under the schematic with its 30 fF estimate (`signoff sim signoff/thetamix.toml conversion --corner C`, extracted core). M1's margin at slow_cold, 100.6 mV, leaves no room for a longer string.

Fix: the gate swing is now set by a capacitive divider. A MIM from each LO gate to ground, against the 0.5 pF coupling, lowers the swing at the gates for every LO level, so the curve of gain against LO drive moves right and its two ends come level. Each row below is the extracted core over lo_amp = 0.212, 0.3 and 0.424 V.

| Shunt MIM a side | slow_hot | fast_hot | typ | slow_cold |
|---|---|---|---|---|
| none | 8.99 / 9.09 / 7.93 dB | 9.42 / 9.48 / 8.11 dB | 11.11 / 11.04 / 9.55 dB | 11.58 / 11.26 / 9.51 dB |
| 7 um square (kept) | 8.52 / 9.19 / 8.55 dB | 8.92 / 9.63 / 8.77 dB | 10.68 / 11.21 / 10.30 dB | 11.36 / 11.50 / 10.41 dB |
| 8 um square | 8.33 / 9.18 / 8.68 dB | 8.73 / 9.64 / 8.93 dB | 10.50 / 11.23 / 10.47 dB | 11.24 / 11.54 / 10.61 dB |
| 10 um square | 7.83 / 9.10 / 8.92 dB | 8.25 / 9.57 / 9.22 dB | 10.03 / 11.19 / 10.78 dB | 10.87 / 11.57 / 10.98 dB |
| 12 um square | 7.17 / 8.88 / 9.08 dB | 7.63 / 9.36 / 9.46 dB | 9.41 / 11.03 / 11.02 dB | 10.32 / 11.52 / 11.27 dB |

With 7 um squares the least gain over the two corners at 1.08 V and 85 C and the three LO levels is 8.52 dB, and the nominal gain is unchanged. At slow_cold the LO 3 dB up now costs 1.09 dB against nominal, down from 1.66 dB, which is still beyond the 0.5 dB aim of the design review. The NF estimate at slow_hot rises to 10.47 dB (extracted core, noise bench).
