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
