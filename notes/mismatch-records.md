# Mismatch records

These records were run once, outside CI, over 30 mismatch samples with signoff's fixed seeds, on the schematic. Each figure is printed by its bench at every sample. The sigma is the one that signoff gives for the row, and the mean and range are taken over the samples.

The records stay on the schematic of every block, although the core, the bias block and the IF buffer are drawn, because the pairs bench reads the switch currents by device name (@n.xdut.xcore.xquad.xm3 and its neighbours), which an extracted block renames. The offset and power-up records run in the same call, so that all three share the same netlists.

The run was made with `make records` on 2026-12-24.

## Switch-pair current

Design review item 4. The pairs bench (benches/pairs.sp) runs the LO with the RF at rest up to 53.3 ns and then applies -20 dBm. The DC current is the mean over four whole IF periods (68 LO periods) ending at 53.3 ns, and the least current is searched over three IF periods from 60 ns.

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|
| DC current, pair p | typ | 30 | 1.129 | 0.059 | 1.006 | 1.234 | mA |
| DC current, pair p | slow_hot | 30 | 1.017 | 0.046 | 0.9219 | 1.104 | mA |
| DC current, pair n | typ | 30 | 1.112 | 0.0455 | 1.029 | 1.215 | mA |
| DC current, pair n | slow_hot | 30 | 1.002 | 0.0332 | 0.9387 | 1.069 | mA |
| Least current at the -20 dBm crest, pair p | typ | 30 | 0.02391 | 0.00875 | 0.009198 | 0.04346 | mA |
| Least current at the -20 dBm crest, pair p | slow_hot | 30 | 0.0304 | 0.00816 | 0.01543 | 0.04835 | mA |
| Least current at the -20 dBm crest, pair n | typ | 30 | 0.02064 | 0.00649 | 0.00986 | 0.03915 | mA |
| Least current at the -20 dBm crest, pair n | slow_hot | 30 | 0.02596 | 0.00527 | 0.01596 | 0.03877 | mA |

## IF offset at two window lengths

Design review item 5. The idle bench's deck (benches/idle.sp), run on to 33.4 ns, is read over one and over four whole IF periods from 20 ns, about ten IF coupling time constants.

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|---|
| IF offset, one IF period from 20 ns | typ | 30 | -0.5579 | 3.33 | -6.617 | 5.843 | mV |
| IF offset, four IF periods from 20 ns | typ | 30 | -0.5579 | 3.33 | -6.627 | 5.864 | mV |

The two sigmas differ by 0.00448 mV, so they agree within 1 mV.
The largest difference between the windows in any one sample is 0.0305 mV.

## Drop error at slow_hot with the LO running

Design review finding 15. The powerup bench ramps the supply in 20 ns with the LO running and averages the last 20 LO periods of a 320 ns record, then ramps it again in 1 us with the LO at rest.

| Figure | Corner | Samples | Mean | Least | Greatest | Unit |
|---|---|---|---|---|---|---|
| Drop error after a supply ramp, LO running | slow_hot | 30 | 1.016 | 0.07337 | 1.967 | % |
| Drop error, worse of LO at rest and LO running | slow_hot | 30 | 1.363 | 0.4109 | 2.597 | % |
| vbld, LO running | slow_hot | 30 | 0.3013 | 0.2794 | 0.3218 | V |
| Servo sink VDS less VDSAT, LO running | slow_hot | 30 | 148.6 | 127.1 | 170.3 | mV |

With the LO running the worst drop error is 1.97 % and the mean 1.02 %, against the 10 % bar of servo_startup.
