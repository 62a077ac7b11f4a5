# Current density of the drawn core

Every strap, finger strip, contact group and via group of the drawn core is listed by layout/core.py beside the GDS, with the device currents it carries and its share of each. The currents are the schematic's at fast_cold (ff, 1.32 V, -20 C, bcs passives) with the LO running, each averaged over the last 100 LO periods (19.6 ns) of the transient, whose two halves agree within 1% once the servo has settled. The limits are the DC averages for 11 years at 105 C of SG13G2 Process Specification, section 2.15, and rppdG2_ipspec of the kit for rppd. A piece may use at most 80% of its limit.

All 169 pieces are within 80%, the worst source bar, x -5.85 to -4.83 (s_p) at 76.8%.

Vias and contacts are counted per group, and the PCell's bar contacts in an rppd head are counted as square contacts at their pitch. vdd is taken as entering at its pin on the middle of the strap, and the gate, LO and vbld lines carry no DC current, so they are not listed.

Made by `make current-density` from build/current_density/run/spec/current_density/fast_cold/current_density.raw.

## Device currents

| Device | Current (mA) |
|---|---|
| m1 | 3.275 |
| m2 | 3.275 |
| m3 | 0.636 |
| m4 | 0.635 |
| m5 | 0.636 |
| m6 | 0.635 |
| m7 | 2.003 |
| m8 | 2.003 |
| r1 | 1.271 |
| r2 | 1.271 |
| rs | 0.132 |
| rl | 0.134 |

## Pieces

| Block | Net | Piece | Layer | Width (um) or count | Current (mA) | Limit (mA) | Use (%) |
|---|---|---|---|---|---|---|---|
| gm | s_p | source bar, x -14.14 to -12.99 | Metal2 | 2.15 | 3.275 | 4.300 | 76.2 |
| gm | s_p | source bar, x -12.99 to -11.97 | Metal2 | 2.05 | 3.138 | 4.100 | 76.5 |
| gm | s_p | source bar, x -11.97 to -10.95 | Metal2 | 1.90 | 2.865 | 3.800 | 75.4 |
| gm | s_p | source bar, x -10.95 to -9.93 | Metal2 | 1.70 | 2.592 | 3.400 | 76.2 |
| gm | s_p | source bar, x -9.93 to -8.91 | Metal2 | 1.55 | 2.320 | 3.100 | 74.8 |
| gm | s_p | source bar, x -8.91 to -7.89 | Metal2 | 1.35 | 2.047 | 2.700 | 75.8 |
| gm | s_p | source bar, x -7.89 to -6.87 | Metal2 | 1.20 | 1.774 | 2.400 | 73.9 |
| gm | s_p | source bar, x -6.87 to -5.85 | Metal2 | 1.00 | 1.501 | 2.000 | 75.0 |
| gm | s_p | source bar, x -5.85 to -4.83 | Metal2 | 0.80 | 1.228 | 1.600 | 76.8 |
| gm | s_p | source bar, x -4.83 to -3.81 | Metal2 | 0.65 | 0.955 | 1.300 | 73.5 |
| gm | s_p | source bar, x -3.81 to -2.79 | Metal2 | 0.45 | 0.682 | 0.900 | 75.8 |
| gm | s_p | source bar, x -2.79 to -0.75 | Metal2 | 0.20 | 0.409 | 0.600 | 68.2 |
| gm | s_p | source strips, worst of 13 | Metal1 | 0.16 | 0.273 | 0.360 | 75.8 |
| gm | s_p | source strips, worst of 13, contacts | Cont | 11 | 0.273 | 3.300 | 8.3 |
| gm | s_p | source strips, worst of 13, Via1 | Via1 | 1 | 0.273 | 0.400 | 68.2 |
| gm | t_p | drain bar, x -12.48 to -11.46 | Metal2 | 0.20 | 0.273 | 0.600 | 45.5 |
| gm | t_p | drain bar, x -11.46 to -10.44 | Metal2 | 0.40 | 0.546 | 0.800 | 68.2 |
| gm | t_p | drain bar, x -10.44 to -9.42 | Metal2 | 0.55 | 0.819 | 1.100 | 74.4 |
| gm | t_p | drain bar, x -9.42 to -8.40 | Metal2 | 0.75 | 1.092 | 1.500 | 72.8 |
| gm | t_p | drain bar, x -8.40 to -7.38 | Metal2 | 0.90 | 1.364 | 1.800 | 75.8 |
| gm | t_p | drain bar, x -7.38 to -6.36 | Metal2 | 1.10 | 1.637 | 2.200 | 74.4 |
| gm | t_p | drain bar, x -6.36 to -5.34 | Metal2 | 0.90 | 1.364 | 1.800 | 75.8 |
| gm | t_p | drain bar, x -5.34 to -4.32 | Metal2 | 0.75 | 1.092 | 1.500 | 72.8 |
| gm | t_p | drain bar, x -4.32 to -3.30 | Metal2 | 0.55 | 0.819 | 1.100 | 74.4 |
| gm | t_p | drain bar, x -3.30 to -2.28 | Metal2 | 0.40 | 0.546 | 0.800 | 68.2 |
| gm | t_p | drain bar, x -2.28 to -1.26 | Metal2 | 0.20 | 0.273 | 0.600 | 45.5 |
| gm | t_p | drain strips, worst of 12 | Metal1 | 0.16 | 0.273 | 0.360 | 75.8 |
| gm | t_p | drain strips, worst of 12, contacts | Cont | 11 | 0.273 | 3.300 | 8.3 |
| gm | t_p | drain strips, worst of 12, Via1 | Via1 | 1 | 0.273 | 0.400 | 68.2 |
| gm | t_p | drain bar riser, via array | Via2 | 12 | 3.275 | 4.800 | 68.2 |
| gm | s_n | source bar, x 0.75 to 2.79 | Metal2 | 0.20 | 0.409 | 0.600 | 68.2 |
| gm | s_n | source bar, x 2.79 to 3.81 | Metal2 | 0.45 | 0.682 | 0.900 | 75.8 |
| gm | s_n | source bar, x 3.81 to 4.83 | Metal2 | 0.65 | 0.955 | 1.300 | 73.5 |
| gm | s_n | source bar, x 4.83 to 5.85 | Metal2 | 0.80 | 1.228 | 1.600 | 76.8 |
| gm | s_n | source bar, x 5.85 to 6.87 | Metal2 | 1.00 | 1.501 | 2.000 | 75.0 |
| gm | s_n | source bar, x 6.87 to 7.89 | Metal2 | 1.20 | 1.774 | 2.400 | 73.9 |
| gm | s_n | source bar, x 7.89 to 8.91 | Metal2 | 1.35 | 2.047 | 2.700 | 75.8 |
| gm | s_n | source bar, x 8.91 to 9.93 | Metal2 | 1.55 | 2.320 | 3.100 | 74.8 |
| gm | s_n | source bar, x 9.93 to 10.95 | Metal2 | 1.70 | 2.592 | 3.400 | 76.2 |
| gm | s_n | source bar, x 10.95 to 11.97 | Metal2 | 1.90 | 2.865 | 3.800 | 75.4 |
| gm | s_n | source bar, x 11.97 to 12.99 | Metal2 | 2.05 | 3.138 | 4.100 | 76.5 |
| gm | s_n | source bar, x 12.99 to 14.14 | Metal2 | 2.15 | 3.275 | 4.300 | 76.2 |
| gm | s_n | source strips, worst of 13 | Metal1 | 0.16 | 0.273 | 0.360 | 75.8 |
| gm | s_n | source strips, worst of 13, contacts | Cont | 11 | 0.273 | 3.300 | 8.3 |
| gm | s_n | source strips, worst of 13, Via1 | Via1 | 1 | 0.273 | 0.400 | 68.2 |
| gm | t_n | drain bar, x 1.26 to 2.28 | Metal2 | 0.20 | 0.273 | 0.600 | 45.5 |
| gm | t_n | drain bar, x 2.28 to 3.30 | Metal2 | 0.40 | 0.546 | 0.800 | 68.2 |
| gm | t_n | drain bar, x 3.30 to 4.32 | Metal2 | 0.55 | 0.819 | 1.100 | 74.4 |
| gm | t_n | drain bar, x 4.32 to 5.34 | Metal2 | 0.75 | 1.092 | 1.500 | 72.8 |
| gm | t_n | drain bar, x 5.34 to 6.36 | Metal2 | 0.90 | 1.364 | 1.800 | 75.8 |
| gm | t_n | drain bar, x 6.36 to 7.38 | Metal2 | 1.10 | 1.637 | 2.200 | 74.4 |
| gm | t_n | drain bar, x 7.38 to 8.40 | Metal2 | 0.90 | 1.364 | 1.800 | 75.8 |
| gm | t_n | drain bar, x 8.40 to 9.42 | Metal2 | 0.75 | 1.092 | 1.500 | 72.8 |
| gm | t_n | drain bar, x 9.42 to 10.44 | Metal2 | 0.55 | 0.819 | 1.100 | 74.4 |
| gm | t_n | drain bar, x 10.44 to 11.46 | Metal2 | 0.40 | 0.546 | 0.800 | 68.2 |
| gm | t_n | drain bar, x 11.46 to 12.48 | Metal2 | 0.20 | 0.273 | 0.600 | 45.5 |
| gm | t_n | drain strips, worst of 12 | Metal1 | 0.16 | 0.273 | 0.360 | 75.8 |
| gm | t_n | drain strips, worst of 12, contacts | Cont | 11 | 0.273 | 3.300 | 8.3 |
| gm | t_n | drain strips, worst of 12, Via1 | Via1 | 1 | 0.273 | 0.400 | 68.2 |
| gm | t_n | drain bar riser, via array | Via2 | 12 | 3.275 | 4.800 | 68.2 |
| quad | t_p | source bar, x -6.87 to -4.08 | Metal2 | 0.85 | 1.271 | 1.700 | 74.8 |
| quad | t_p | source bar, x -4.08 to -3.06 | Metal2 | 0.80 | 1.192 | 1.600 | 74.5 |
| quad | t_p | source bar, x -3.06 to -2.04 | Metal2 | 0.70 | 1.033 | 1.400 | 73.8 |
| quad | t_p | source bar, x -2.04 to -1.02 | Metal2 | 0.60 | 0.874 | 1.200 | 72.8 |
| quad | t_p | source bar, x -1.02 to 0.00 | Metal2 | 0.50 | 0.715 | 1.000 | 71.5 |
| quad | t_p | source bar, x 0.00 to 1.02 | Metal2 | 0.40 | 0.556 | 0.800 | 69.5 |
| quad | t_p | source bar, x 1.02 to 4.08 | Metal2 | 0.20 | 0.397 | 0.600 | 66.2 |
| quad | t_p | source strips, worst of 9 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 |
| quad | t_p | source strips, worst of 9, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 |
| quad | t_p | source strips, worst of 9, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 |
| quad | out_n | drain bar, t_p row | Metal2 | 0.35 | 0.477 | 0.700 | 68.1 |
| quad | out_n | drain strips, t_p row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 |
| quad | out_n | drain strips, t_p row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 |
| quad | out_n | drain strips, t_p row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 |
| quad | out_p | drain bar, t_p row | Metal2 | 0.20 | 0.318 | 0.600 | 53.0 |
| quad | out_p | drain strips, t_p row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 |
| quad | out_p | drain strips, t_p row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 |
| quad | out_p | drain strips, t_p row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 |
| quad | t_n | source bar, x -4.08 to -1.02 | Metal2 | 0.20 | 0.397 | 0.600 | 66.2 |
| quad | t_n | source bar, x -1.02 to 0.00 | Metal2 | 0.40 | 0.556 | 0.800 | 69.5 |
| quad | t_n | source bar, x 0.00 to 1.02 | Metal2 | 0.50 | 0.715 | 1.000 | 71.5 |
| quad | t_n | source bar, x 1.02 to 2.04 | Metal2 | 0.60 | 0.874 | 1.200 | 72.8 |
| quad | t_n | source bar, x 2.04 to 3.06 | Metal2 | 0.70 | 1.033 | 1.400 | 73.8 |
| quad | t_n | source bar, x 3.06 to 4.08 | Metal2 | 0.80 | 1.192 | 1.600 | 74.5 |
| quad | t_n | source bar, x 4.08 to 6.87 | Metal2 | 0.85 | 1.271 | 1.700 | 74.8 |
| quad | t_n | source strips, worst of 9 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 |
| quad | t_n | source strips, worst of 9, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 |
| quad | t_n | source strips, worst of 9, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 |
| quad | out_p | drain bar, t_n row | Metal2 | 0.20 | 0.318 | 0.600 | 53.0 |
| quad | out_p | drain strips, t_n row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 |
| quad | out_p | drain strips, t_n row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 |
| quad | out_p | drain strips, t_n row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 |
| quad | out_n | drain bar, t_n row | Metal2 | 0.35 | 0.477 | 0.700 | 68.1 |
| quad | out_n | drain strips, t_n row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 |
| quad | out_n | drain strips, t_n row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 |
| quad | out_n | drain strips, t_n row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 |
| bleed | t_p | drain bar, x -8.70 to -6.87 | Metal2 | 0.20 | 0.250 | 0.600 | 41.7 |
| bleed | t_p | drain bar, x -6.87 to -5.22 | Metal2 | 1.15 | 1.753 | 2.300 | 76.2 |
| bleed | t_p | drain bar, x -5.22 to -4.06 | Metal2 | 1.00 | 1.503 | 2.000 | 75.1 |
| bleed | t_p | drain bar, x -4.06 to -0.58 | Metal2 | 0.85 | 1.252 | 1.700 | 73.7 |
| bleed | t_p | drain bar, x -0.58 to 0.58 | Metal2 | 0.70 | 1.002 | 1.400 | 71.5 |
| bleed | t_p | drain bar, x 0.58 to 4.06 | Metal2 | 0.50 | 0.751 | 1.000 | 75.1 |
| bleed | t_p | drain bar, x 4.06 to 5.22 | Metal2 | 0.35 | 0.501 | 0.700 | 71.5 |
| bleed | t_p | drain bar, x 5.22 to 8.70 | Metal2 | 0.20 | 0.250 | 0.600 | 41.7 |
| bleed | t_p | drain strips, worst of 8 | Metal1 | 0.16 | 0.250 | 0.360 | 69.6 |
| bleed | t_p | drain strips, worst of 8, contacts | Cont | 11 | 0.250 | 3.300 | 7.6 |
| bleed | t_p | drain strips, worst of 8, Via1 | Via1 | 1 | 0.250 | 0.400 | 62.6 |
| bleed | t_n | drain bar, x -7.54 to -6.38 | Metal2 | 0.20 | 0.250 | 0.600 | 41.7 |
| bleed | t_n | drain bar, x -6.38 to -2.90 | Metal2 | 0.35 | 0.501 | 0.700 | 71.5 |
| bleed | t_n | drain bar, x -2.90 to -1.74 | Metal2 | 0.50 | 0.751 | 1.000 | 75.1 |
| bleed | t_n | drain bar, x -1.74 to 1.74 | Metal2 | 0.70 | 1.002 | 1.400 | 71.5 |
| bleed | t_n | drain bar, x 1.74 to 2.90 | Metal2 | 0.85 | 1.252 | 1.700 | 73.7 |
| bleed | t_n | drain bar, x 2.90 to 6.38 | Metal2 | 1.00 | 1.503 | 2.000 | 75.1 |
| bleed | t_n | drain bar, x 6.38 to 6.87 | Metal2 | 1.15 | 1.753 | 2.300 | 76.2 |
| bleed | t_n | drain bar, x 6.87 to 7.54 | Metal2 | 0.20 | 0.250 | 0.600 | 41.7 |
| bleed | t_n | drain strips, worst of 8 | Metal1 | 0.16 | 0.250 | 0.360 | 69.6 |
| bleed | t_n | drain strips, worst of 8, contacts | Cont | 11 | 0.250 | 3.300 | 7.6 |
| bleed | t_n | drain strips, worst of 8, Via1 | Via1 | 1 | 0.250 | 0.400 | 62.6 |
| gm | t_p | trunk, transconductor to quad | Metal3 | 2.15 | 3.275 | 4.300 | 76.2 |
| bleed | t_p | trunk, quad to bleed | Metal3 | 1.35 | 2.003 | 2.700 | 74.2 |
| quad | t_p | source bar riser, via array | Via2 | 6 | 1.271 | 2.400 | 53.0 |
| bleed | t_p | drain bar riser, via array | Via2 | 8 | 2.003 | 3.200 | 62.6 |
| gm | t_n | trunk, transconductor to quad | Metal3 | 2.15 | 3.275 | 4.300 | 76.2 |
| bleed | t_n | trunk, quad to bleed | Metal3 | 1.35 | 2.003 | 2.700 | 74.2 |
| quad | t_n | source bar riser, via array | Via2 | 6 | 1.271 | 2.400 | 53.0 |
| bleed | t_n | drain bar riser, via array | Via2 | 8 | 2.003 | 3.200 | 62.6 |
| bleed | vdd | source strips, worst of 17 | Metal1 | 0.16 | 0.250 | 0.360 | 69.6 |
| bleed | vdd | source strips, worst of 17, contacts | Cont | 11 | 0.250 | 3.300 | 7.6 |
| bleed | vdd | source strips, worst of 17, Via1 | Via1 | 1 | 0.250 | 0.400 | 62.6 |
| load | vdd | columns, strap to the bleed's bus, each | Metal2 | 3.23 | 2.003 | 6.460 | 31.0 |
| bleed | vdd | bus over the well tie, between the columns | Metal2 | 0.70 | 1.002 | 1.400 | 71.5 |
| bleed | vdd | bus over the well tie, beyond a column | Metal2 | 0.70 | 0.125 | 1.400 | 8.9 |
| load | vdd | strap, worse half | Metal2 | 2.36 | 3.541 | 4.720 | 75.0 |
| load | vdd | r1 upper head, via array | Via1 | 5 | 1.271 | 2.000 | 63.6 |
| load | vdd | r1 upper head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 |
| load | vdd | r1 upper head | Metal1 | 1.96 | 1.271 | 1.960 | 64.9 |
| load | out_p | r1 strip | rppd | 2.00 | 1.271 | 2.400 | 53.0 |
| load | out_p | r1 lower head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 |
| load | vdd | r2 upper head, via array | Via1 | 5 | 1.271 | 2.000 | 63.6 |
| load | vdd | r2 upper head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 |
| load | vdd | r2 upper head | Metal1 | 1.96 | 1.271 | 1.960 | 64.9 |
| load | out_n | r2 strip | rppd | 2.00 | 1.271 | 2.400 | 53.0 |
| load | out_n | r2 lower head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 |
| load | vdd | rs1 lower head, via array | Via1 | 1 | 0.132 | 0.400 | 33.0 |
| load | vdd | rs1 lower head, contacts | Cont | 6 | 0.132 | 1.800 | 7.3 |
| load | ref | rs strips, each | rppd | 2.00 | 0.132 | 2.400 | 5.5 |
| load | vdd | rl1 lower head, via array | Via1 | 1 | 0.134 | 0.400 | 33.6 |
| load | vdd | rl1 lower head, contacts | Cont | 6 | 0.134 | 1.800 | 7.5 |
| load | tlo | rl strips, each | rppd | 2.00 | 0.134 | 2.400 | 5.6 |
| load | ref | rs joints, each | Metal1 | 0.30 | 0.132 | 0.360 | 36.7 |
| load | ref | rs10 head, Via1 | Via1 | 1 | 0.132 | 0.400 | 33.0 |
| load | ref | rs10 head, contacts | Cont | 6 | 0.132 | 1.800 | 7.3 |
| load | tlo | rl joints, each | Metal1 | 0.30 | 0.134 | 0.360 | 37.4 |
| load | tlo | rl18 head, Via1 | Via1 | 1 | 0.134 | 0.400 | 33.6 |
| load | tlo | rl18 head, contacts | Cont | 6 | 0.134 | 1.800 | 7.5 |
| load | out_p | r1 lower head, via array | Via1 | 5 | 1.271 | 2.000 | 63.6 |
| load | out_p | r1 lower head, via array | Via2 | 5 | 1.271 | 2.000 | 63.6 |
| load | out_p | r1 lower head | Metal1 | 1.96 | 1.271 | 1.960 | 64.9 |
| quad | out_p | riser, load to t_p row | Metal3 | 0.85 | 1.271 | 1.700 | 74.8 |
| quad | out_p | riser, t_p row to t_n row | Metal3 | 0.45 | 0.635 | 0.900 | 70.6 |
| quad | out_p | t_p row drain bar, via array | Via2 | 3 | 0.636 | 1.200 | 53.0 |
| quad | out_p | t_n row drain bar, via array | Via2 | 3 | 0.635 | 1.200 | 53.0 |
| load | out_n | r2 lower head, via array | Via1 | 5 | 1.271 | 2.000 | 63.6 |
| load | out_n | r2 lower head, via array | Via2 | 5 | 1.271 | 2.000 | 63.6 |
| load | out_n | r2 lower head | Metal1 | 1.96 | 1.271 | 1.960 | 64.9 |
| quad | out_n | riser, load to t_p row | Metal3 | 0.85 | 1.271 | 1.700 | 74.8 |
| quad | out_n | riser, t_p row to t_n row | Metal3 | 0.45 | 0.636 | 0.900 | 70.6 |
| quad | out_n | t_p row drain bar, via array | Via2 | 3 | 0.635 | 1.200 | 53.0 |
| quad | out_n | t_n row drain bar, via array | Via2 | 3 | 0.636 | 1.200 | 53.0 |
