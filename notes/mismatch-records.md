# Mismatch records

These records were run once, outside CI, over 30 mismatch samples with signoff's fixed seeds, on the schematic. Each figure is printed by its bench at every sample. The sigma is the one that signoff gives for the row, and the mean and range are taken over the samples.

The run was made with `signoff sim build/records/records.toml pairs offset powerup --schematic --samples 30 -j 3 --out build/records/run` on 2026-12-23.

## Switch-pair current

Design review item 4. The pairs bench (benches/pairs.sp) runs the LO with the RF at rest up to 53.3 ns and then applies -20 dBm. The DC current is the mean over four whole IF periods (68 LO periods) ending at 53.3 ns, and the least current is searched over three IF periods from 60 ns.

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|
| DC current, pair p | typ | 30 | 1.137 | 0.0399 | 1.056 | 1.242 | mA |
| DC current, pair p | slow_hot | 30 | 1.019 | 0.0329 | 0.9582 | 1.103 | mA |
| DC current, pair n | typ | 30 | 1.102 | 0.0569 | 0.9894 | 1.238 | mA |
| DC current, pair n | slow_hot | 30 | 0.9919 | 0.0462 | 0.8993 | 1.092 | mA |
| Least current at the -20 dBm crest, pair p | typ | 30 | 0.07501 | 0.014 | 0.04854 | 0.1197 | mA |
| Least current at the -20 dBm crest, pair p | slow_hot | 30 | 0.07644 | 0.0119 | 0.0557 | 0.1124 | mA |
| Least current at the -20 dBm crest, pair n | typ | 30 | 0.06109 | 0.0177 | 0.0294 | 0.1111 | mA |
| Least current at the -20 dBm crest, pair n | slow_hot | 30 | 0.06599 | 0.0152 | 0.03735 | 0.1034 | mA |

## IF offset at two window lengths

Design review item 5. The offset bench (benches/offset.sp) is read over one and over four whole IF periods from 20 ns, about ten IF coupling time constants.

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|
| IF offset, one IF period from 20 ns | typ | 30 | 0.1065 | 2.49 | -5.897 | 4.038 | mV |
| IF offset, four IF periods from 20 ns | typ | 30 | 0.1054 | 2.49 | -5.89 | 4.052 | mV |

The two sigmas differ by 0.000129 mV, so they agree within 1 mV.
The largest difference between the windows in any one sample is 0.0367 mV.

## Drop error at slow_hot with the LO running

Design review finding 15. The powerup bench ramps the supply in 20 ns with the LO running and averages the last 20 LO periods of a 320 ns record, then ramps it again in 1 us with the LO at rest.

| Figure | Corner | Samples | Mean | Least | Greatest | Unit |
|---|---|---|---|---|---|---|
| Drop error after a supply ramp, LO running | slow_hot | 30 | 1.257 | 0.02367 | 4.22 | % |
| Drop error, worse of LO at rest and LO running | slow_hot | 30 | 1.547 | 0.301 | 4.68 | % |
| vbld, LO running | slow_hot | 30 | 0.3151 | 0.2905 | 0.3359 | V |
| Servo sink VDS less VDSAT, LO running | slow_hot | 30 | 161.9 | 137.8 | 182.7 | mV |

With the LO running the worst drop error is 4.22 % and the mean 1.26 %, against the 10 % bar of servo_startup.
