# LO bias generator without headroom

Failure: the first LO bias fed a switch replica (1.2 um, one finger) and a 0.3 V tail resistor from a pmos copy of iref. At typ the replica got 37 uA instead of 50 uA, because vlo sat at 0.99 V and left the pmos 0.21 V of VSD. At slow_cold vlo must lie within 0.1 V of vdd, where a pmos source has no headroom at all. The narrow replica finger also read 140 mV less VGS than the 3 um switch fingers, so the static tail came out at 0.23 to 0.28 V instead of 0.3 V.

Cause: vlo = t + VGS(switch) is close to vdd at 1.08 V, whatever sets its current.

Fix: the switches were widened to 24 um (8 fingers of 3 um, 21 uA/um at balance), which lowers their VGS by about 90 mV, and the replica became one 3 um finger fed by a 2 kohm rppd from vdd over a 5 kohm tail resistor. Its current now falls gracefully with the supply. Static tail at typ: 0.39 V, with the LO running 0.50 V (conversion bench operating point, schematic).

# M1 headroom at slow_cold

Failure: with 2 kohm over 5 kohm in the LO bias, VDS less VDSAT of M1 at balance was 56 mV at slow_cold and 67 mV at slow_hot (conversion bench operating point, schematic), against the rule of 0.1 V.

Cause: at 1.08 V the tail can only rise as far as vlo, and vlo is held below vdd by the feed resistor.

Fix: 1.1 kohm over 6.3 kohm. The margin is now 103 mV at slow_cold, 116 mV at slow_hot, 229 mV at typ and 348 mV at fast_cold. The cost is gain: the on switch goes further into triode at the LO crest, where it lets IF current from the other pair back into the tail. Typ fell from 11.8 to 11.2 dB and slow_hot from 10.0 to 9.8 dB.

| Feed over tail resistor | M1 margin at slow_cold | Gain at typ | Gain at slow_hot |
|---|---|---|---|
| 2 kohm over 5 kohm | 56 mV | 11.77 dB | 10.01 dB |
| 2 kohm over 6.3 kohm | 69 mV | 11.63 dB | 9.96 dB |
| 1.6 kohm over 6.3 kohm | 84 mV | 11.45 dB | 9.89 dB |
| 1.1 kohm over 6.3 kohm | 103 mV | 11.16 dB | 9.77 dB |
