# Bias block drawing

The bias block is drawn by layout/bias.py (`make layout`) and signed off by signoff/bias.toml. Its devices stand in seven rows of the kit's PCells, each row with its gate tracks below, its drain tracks above and a tie with the rail bus on top. The rows reach a bus of vertical Metal3 lines, one a net, on Metal2, and the resistors and capacitors reach the same lines on Metal4. Every gate net is taken from cells/bias.spice, so a change of a gate in the netlist redraws that gate too. These failures were met on the way.

## Failures and fixes

- The park row is wider than the others and runs under the bus. Its rail bus first ended at the vss line, while every source strip of that row lies beyond it, so the row's tie reached vss only through the substrate. signoff's LVS reported that the enable inverter's nmos "reaches the rest of its net only through the well or substrate". Each rail bus now runs over every source strip of its row.
- The TopMetal1 bridge from a plate to its Metal5 island first ended 0.7 um short of the island's far side. That left TM1.a notches and open top plates in LVS. The bridge now runs 0.7 um past the island's centre, as in the core.
- A gate tab on top of a row (the servo pair's cm and the servo mirrors' da) with its Via1 right on the tab was under the Metal1 minimum area of 0.09 um2 and failed V1.c1. The tab's Metal1 is now 0.28 um wide and runs from 0.14 um above the row to 0.25 um past the via.
- With the Metal3 lines at 0.35 um spacing, the pads of a two-via riser (0.39 um) came within 0.13 um of the next line (M3.b). The lines are now 0.5 um apart.
- M1's replica (three 3.75 um fingers, sized for 0.5 mA) in one diffusion would put two thirds of its current on each inner strip, 0.33 mA on 0.16 um of Metal1, 93% of the 0.36 mA limit. It is drawn as three single-finger PCells, 0.17 mA a strip.
- The servo's input pair needed two fingers each for an ABBA centroid, so xmsa and xmsb are two 2 um fingers in the netlist (4 um each, as before).

## Servo offset

The servo_offset bench holds vbld at 0.444 V and ref at 398.6 mV below the supply, the levels of the powerup bench at typ with the LO running. Over 30 samples at typ the offset has a sigma of 3.18 mV on the extracted block and 4.33 mV on the schematic, against at most 5 mV. The extracted netlist holds one device a finger, and each finger draws its own mismatch. Both views show a systematic offset of about 8 mV (7.45 mV mean extracted, 8.70 mV schematic, 8.59 mV without mismatch), which matches the 8.3 mV between cm and ref that the powerup bench reads in the mixer (drop error 2.09% at typ).

| Figure | Value | Command |
|---|---|---|
| Area | 16,801 um2 | `signoff run signoff/bias.toml -j 2` |
| Wiring | 408.2 fF | `signoff run signoff/bias.toml -j 2` |
| Offset sigma, extracted | 3.18 mV | `signoff run signoff/bias.toml -j 2` |
| Offset sigma, schematic | 4.33 mV | `signoff sim signoff/bias.toml servo_offset --corner typ --samples 30 --schematic -j 2` |
