# Current density of the drawn core

Every strap, finger strip, contact group and via group of the drawn core is listed by layout/core.py beside the GDS, with the device currents it carries and its share of each. The currents are the schematic's with the LO running, at every combination of ss and ff, -20 and 85 C, 1.08 and 1.32 V, and the LO nominal (0.3 V) and 3 dB above (0.424 V), 16 runs. Each corner takes the passives of the locked corner of its process and temperature (ss at 85 C those of slow_hot, ss at -20 C those of slow_cold, ff those of fast_cold and fast_hot, all bcs). Each current is averaged over the last 20 LO periods (3.92 ns) of the transient, whose two halves must agree within 0.3%. The bench's start state, step and window are justified in Transient step, window and tolerance of each bench, section Current density. The limits are the DC averages for 11 years at 105 C of SG13G2 Process Specification, section 2.15, and rppdG2_ipspec of the kit for rppd. Each piece is listed at the run where its use is highest, and may use at most 80% of its limit.

All 177 pieces are within 80%, the worst source strips, worst of 13 (s_n) at 79.1% (ff, 85 C, 1.32 V, LO 0.424 V).

Vias and contacts are counted per group, and the PCell's bar contacts in an rppd head are counted as square contacts at their pitch. vdd is taken as entering at its pin on the middle of the strap, and the gate, LO and vbld lines carry no DC current, so they are not listed.

Made by `make current-density` from the runs in build/current_density/run (schematic).

## Device currents

Currents in mA, with each run's most used piece.

| Run | m1 | m2 | m3 | m4 | m5 | m6 | m7 | m8 | r1 | r2 | rs | rl | Worst piece (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -20 C, 1.08 V, LO 0.3 V | 2.248 | 2.248 | 0.489 | 0.490 | 0.489 | 0.490 | 1.268 | 1.268 | 0.980 | 0.980 | 0.097 | 0.104 | 57.6 |
| ss, -20 C, 1.08 V, LO 0.424 V | 2.332 | 2.332 | 0.490 | 0.490 | 0.490 | 0.490 | 1.352 | 1.352 | 0.981 | 0.981 | 0.097 | 0.104 | 57.7 |
| ss, -20 C, 1.32 V, LO 0.3 V | 2.802 | 2.802 | 0.570 | 0.571 | 0.570 | 0.571 | 1.662 | 1.662 | 1.140 | 1.140 | 0.116 | 0.118 | 67.1 |
| ss, -20 C, 1.32 V, LO 0.424 V | 2.882 | 2.882 | 0.570 | 0.571 | 0.570 | 0.571 | 1.741 | 1.741 | 1.141 | 1.141 | 0.116 | 0.118 | 67.1 |
| ss, 85 C, 1.08 V, LO 0.3 V | 2.362 | 2.362 | 0.499 | 0.500 | 0.499 | 0.500 | 1.363 | 1.363 | 0.999 | 0.999 | 0.100 | 0.114 | 58.7 |
| ss, 85 C, 1.08 V, LO 0.424 V | 2.452 | 2.452 | 0.500 | 0.500 | 0.500 | 0.500 | 1.452 | 1.452 | 1.000 | 1.000 | 0.100 | 0.114 | 58.8 |
| ss, 85 C, 1.32 V, LO 0.3 V | 2.925 | 2.925 | 0.566 | 0.567 | 0.566 | 0.567 | 1.792 | 1.792 | 1.133 | 1.133 | 0.117 | 0.129 | 67.7 |
| ss, 85 C, 1.32 V, LO 0.424 V | 3.010 | 3.010 | 0.566 | 0.567 | 0.566 | 0.567 | 1.877 | 1.877 | 1.133 | 1.133 | 0.117 | 0.129 | 69.7 |
| ff, -20 C, 1.08 V, LO 0.3 V | 2.677 | 2.677 | 0.552 | 0.553 | 0.552 | 0.553 | 1.573 | 1.573 | 1.104 | 1.104 | 0.113 | 0.118 | 65.0 |
| ff, -20 C, 1.08 V, LO 0.424 V | 2.763 | 2.763 | 0.553 | 0.553 | 0.553 | 0.553 | 1.657 | 1.657 | 1.106 | 1.106 | 0.113 | 0.118 | 65.1 |
| ff, -20 C, 1.32 V, LO 0.3 V | 3.241 | 3.241 | 0.635 | 0.635 | 0.635 | 0.635 | 1.972 | 1.972 | 1.270 | 1.270 | 0.132 | 0.134 | 75.0 |
| ff, -20 C, 1.32 V, LO 0.424 V | 3.326 | 3.326 | 0.635 | 0.636 | 0.635 | 0.636 | 2.055 | 2.055 | 1.271 | 1.271 | 0.132 | 0.134 | 77.0 |
| ff, 85 C, 1.08 V, LO 0.3 V | 2.771 | 2.771 | 0.543 | 0.544 | 0.543 | 0.544 | 1.684 | 1.684 | 1.087 | 1.087 | 0.113 | 0.117 | 64.1 |
| ff, 85 C, 1.08 V, LO 0.424 V | 2.865 | 2.865 | 0.544 | 0.544 | 0.544 | 0.544 | 1.777 | 1.777 | 1.088 | 1.088 | 0.113 | 0.117 | 66.3 |
| ff, 85 C, 1.32 V, LO 0.3 V | 3.327 | 3.327 | 0.613 | 0.614 | 0.613 | 0.614 | 2.100 | 2.100 | 1.227 | 1.227 | 0.130 | 0.133 | 77.0 |
| ff, 85 C, 1.32 V, LO 0.424 V | 3.416 | 3.416 | 0.614 | 0.614 | 0.614 | 0.614 | 2.189 | 2.189 | 1.228 | 1.228 | 0.130 | 0.133 | 79.1 |

## Pieces

| Block | Net | Piece | Layer | Width (um) or count | Current (mA) | Limit (mA) | Use (%) | Run |
|---|---|---|---|---|---|---|---|---|
| gm | s_p | source bar, x -14.14 to -12.99 | Metal2 | 2.20 | 3.416 | 4.400 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -12.99 to -11.97 | Metal2 | 2.10 | 3.274 | 4.200 | 77.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -11.97 to -10.95 | Metal2 | 1.95 | 2.989 | 3.900 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -10.95 to -9.93 | Metal2 | 1.75 | 2.704 | 3.500 | 77.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -9.93 to -8.91 | Metal2 | 1.55 | 2.420 | 3.100 | 78.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -8.91 to -7.89 | Metal2 | 1.40 | 2.135 | 2.800 | 76.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -7.89 to -6.87 | Metal2 | 1.20 | 1.850 | 2.400 | 77.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -6.87 to -5.85 | Metal2 | 1.05 | 1.566 | 2.100 | 74.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -5.85 to -4.83 | Metal2 | 0.85 | 1.281 | 1.700 | 75.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -4.83 to -3.81 | Metal2 | 0.65 | 0.996 | 1.300 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -3.81 to -2.79 | Metal2 | 0.50 | 0.712 | 1.000 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source bar, x -2.79 to -0.75 | Metal2 | 0.20 | 0.427 | 0.600 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source strips, worst of 13 | Metal1 | 0.16 | 0.285 | 0.360 | 79.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source strips, worst of 13, contacts | Cont | 11 | 0.285 | 3.300 | 8.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_p | source strips, worst of 13, Via1 | Via1 | 1 | 0.285 | 0.400 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -12.48 to -11.46 | Metal2 | 0.20 | 0.285 | 0.600 | 47.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -11.46 to -10.44 | Metal2 | 0.40 | 0.569 | 0.800 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -10.44 to -9.42 | Metal2 | 0.55 | 0.854 | 1.100 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -9.42 to -8.40 | Metal2 | 0.75 | 1.139 | 1.500 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -8.40 to -7.38 | Metal2 | 0.95 | 1.423 | 1.900 | 74.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -7.38 to -6.36 | Metal2 | 1.10 | 1.708 | 2.200 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -6.36 to -5.88 | Metal2 | 1.30 | 1.993 | 2.600 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -5.88 to -5.34 | Metal2 | 0.95 | 1.423 | 1.900 | 74.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -5.34 to -4.32 | Metal2 | 0.75 | 1.139 | 1.500 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -4.32 to -3.30 | Metal2 | 0.55 | 0.854 | 1.100 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -3.30 to -2.28 | Metal2 | 0.40 | 0.569 | 0.800 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar, x -2.28 to -1.26 | Metal2 | 0.20 | 0.285 | 0.600 | 47.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain strips, worst of 12 | Metal1 | 0.16 | 0.285 | 0.360 | 79.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain strips, worst of 12, contacts | Cont | 11 | 0.285 | 3.300 | 8.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain strips, worst of 12, Via1 | Via1 | 1 | 0.285 | 0.400 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | drain bar riser, via array | Via2 | 12 | 3.416 | 4.800 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 0.75 to 2.79 | Metal2 | 0.20 | 0.427 | 0.600 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 2.79 to 3.81 | Metal2 | 0.50 | 0.712 | 1.000 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 3.81 to 4.83 | Metal2 | 0.65 | 0.996 | 1.300 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 4.83 to 5.85 | Metal2 | 0.85 | 1.281 | 1.700 | 75.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 5.85 to 6.87 | Metal2 | 1.05 | 1.566 | 2.100 | 74.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 6.87 to 7.89 | Metal2 | 1.20 | 1.850 | 2.400 | 77.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 7.89 to 8.91 | Metal2 | 1.40 | 2.135 | 2.800 | 76.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 8.91 to 9.93 | Metal2 | 1.55 | 2.420 | 3.100 | 78.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 9.93 to 10.95 | Metal2 | 1.75 | 2.704 | 3.500 | 77.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 10.95 to 11.97 | Metal2 | 1.95 | 2.989 | 3.900 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 11.97 to 12.99 | Metal2 | 2.10 | 3.274 | 4.200 | 77.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source bar, x 12.99 to 14.14 | Metal2 | 2.20 | 3.416 | 4.400 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source strips, worst of 13 | Metal1 | 0.16 | 0.285 | 0.360 | 79.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source strips, worst of 13, contacts | Cont | 11 | 0.285 | 3.300 | 8.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | s_n | source strips, worst of 13, Via1 | Via1 | 1 | 0.285 | 0.400 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 1.26 to 2.28 | Metal2 | 0.20 | 0.285 | 0.600 | 47.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 2.28 to 3.30 | Metal2 | 0.40 | 0.569 | 0.800 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 3.30 to 4.32 | Metal2 | 0.55 | 0.854 | 1.100 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 4.32 to 5.34 | Metal2 | 0.75 | 1.139 | 1.500 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 5.34 to 5.88 | Metal2 | 0.95 | 1.423 | 1.900 | 74.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 5.88 to 6.36 | Metal2 | 1.30 | 1.993 | 2.600 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 6.36 to 7.38 | Metal2 | 1.10 | 1.708 | 2.200 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 7.38 to 8.40 | Metal2 | 0.95 | 1.423 | 1.900 | 74.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 8.40 to 9.42 | Metal2 | 0.75 | 1.139 | 1.500 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 9.42 to 10.44 | Metal2 | 0.55 | 0.854 | 1.100 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 10.44 to 11.46 | Metal2 | 0.40 | 0.569 | 0.800 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar, x 11.46 to 12.48 | Metal2 | 0.20 | 0.285 | 0.600 | 47.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain strips, worst of 12 | Metal1 | 0.16 | 0.285 | 0.360 | 79.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain strips, worst of 12, contacts | Cont | 11 | 0.285 | 3.300 | 8.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain strips, worst of 12, Via1 | Via1 | 1 | 0.285 | 0.400 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | drain bar riser, via array | Via2 | 12 | 3.416 | 4.800 | 71.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| quad | t_p | source bar, x -5.88 to -4.08 | Metal2 | 0.85 | 1.271 | 1.700 | 74.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source bar, x -4.08 to -3.06 | Metal2 | 0.80 | 1.192 | 1.600 | 74.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source bar, x -3.06 to -2.04 | Metal2 | 0.70 | 1.033 | 1.400 | 73.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source bar, x -2.04 to -1.02 | Metal2 | 0.60 | 0.874 | 1.200 | 72.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source bar, x -1.02 to 0.00 | Metal2 | 0.50 | 0.715 | 1.000 | 71.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source bar, x 0.00 to 1.02 | Metal2 | 0.40 | 0.556 | 0.800 | 69.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source bar, x 1.02 to 4.08 | Metal2 | 0.20 | 0.397 | 0.600 | 66.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source strips, worst of 9 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source strips, worst of 9, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_p | source strips, worst of 9, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | drain bar, t_p row | Metal2 | 0.35 | 0.477 | 0.700 | 68.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | drain strips, t_p row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | drain strips, t_p row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | drain strips, t_p row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | drain bar, t_p row | Metal2 | 0.20 | 0.318 | 0.600 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | drain strips, t_p row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | drain strips, t_p row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | drain strips, t_p row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source bar, x -4.08 to -1.02 | Metal2 | 0.20 | 0.397 | 0.600 | 66.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source bar, x -1.02 to 0.00 | Metal2 | 0.40 | 0.556 | 0.800 | 69.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source bar, x 0.00 to 1.02 | Metal2 | 0.50 | 0.715 | 1.000 | 71.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source bar, x 1.02 to 2.04 | Metal2 | 0.60 | 0.874 | 1.200 | 72.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source bar, x 2.04 to 3.06 | Metal2 | 0.70 | 1.033 | 1.400 | 73.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source bar, x 3.06 to 4.08 | Metal2 | 0.80 | 1.192 | 1.600 | 74.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source bar, x 4.08 to 5.88 | Metal2 | 0.85 | 1.271 | 1.700 | 74.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source strips, worst of 9 | Metal1 | 0.16 | 0.159 | 0.360 | 44.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source strips, worst of 9, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | t_n | source strips, worst of 9, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | drain bar, t_n row | Metal2 | 0.20 | 0.318 | 0.600 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | drain strips, t_n row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | drain strips, t_n row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | drain strips, t_n row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | drain bar, t_n row | Metal2 | 0.35 | 0.477 | 0.700 | 68.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | drain strips, t_n row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | drain strips, t_n row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | drain strips, t_n row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain bar, x -3.57 to -2.55 | Metal2 | 1.25 | 1.915 | 2.500 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain bar, x -2.55 to -1.53 | Metal2 | 1.10 | 1.641 | 2.200 | 74.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain bar, x -1.53 to -0.51 | Metal2 | 0.90 | 1.368 | 1.800 | 76.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain bar, x -0.51 to 0.51 | Metal2 | 0.75 | 1.094 | 1.500 | 73.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain bar, x 0.51 to 1.53 | Metal2 | 0.55 | 0.821 | 1.100 | 74.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain bar, x 1.53 to 2.55 | Metal2 | 0.40 | 0.547 | 0.800 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain bar, x 2.55 to 3.57 | Metal2 | 0.20 | 0.274 | 0.600 | 45.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain strips, worst of 8 | Metal1 | 0.16 | 0.274 | 0.360 | 76.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain strips, worst of 8, contacts | Cont | 7 | 0.274 | 2.100 | 13.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain strips, worst of 8, Via1 | Via1 | 1 | 0.274 | 0.400 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, bridge end at x -4.59, via array | Via2 | 4 | 1.094 | 1.600 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, bridge end at x -4.59, via array | Via3 | 4 | 1.094 | 1.600 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, bridge end at x 4.59, via array | Via2 | 4 | 1.094 | 1.600 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, bridge end at x 4.59, via array | Via3 | 4 | 1.094 | 1.600 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, bridge, x -4.59 to 4.59 | Metal4 | 0.75 | 1.094 | 1.500 | 73.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, x -7.65 to -6.63 | Metal2 | 0.20 | 0.274 | 0.600 | 45.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, x -6.63 to -5.61 | Metal2 | 0.40 | 0.547 | 0.800 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, x -5.61 to -4.59 | Metal2 | 0.55 | 0.821 | 1.100 | 74.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, x 4.59 to 5.61 | Metal2 | 0.90 | 1.368 | 1.800 | 76.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, x 5.61 to 6.63 | Metal2 | 0.40 | 0.547 | 0.800 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar, x 6.63 to 7.65 | Metal2 | 0.20 | 0.274 | 0.600 | 45.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain strips, worst of 8 | Metal1 | 0.16 | 0.274 | 0.360 | 76.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain strips, worst of 8, contacts | Cont | 7 | 0.274 | 2.100 | 13.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain strips, worst of 8, Via1 | Via1 | 1 | 0.274 | 0.400 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_p | trunk, transconductor to quad | Metal3 | 2.20 | 3.416 | 4.400 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | trunk, quad to bleed | Metal3 | 1.45 | 2.189 | 2.900 | 75.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | trunk, step to the bleed's tap | Metal3 | 1.45 | 2.189 | 2.900 | 75.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_p | trunk, into the bleed | Metal3 | 1.45 | 2.189 | 2.900 | 75.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| quad | t_p | source bar riser, via array | Via2 | 6 | 1.271 | 2.400 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| bleed | t_p | drain bar riser, via array | Via2 | 8 | 2.189 | 3.200 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| gm | t_n | trunk, transconductor to quad | Metal3 | 2.20 | 3.416 | 4.400 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | trunk, quad to bleed | Metal3 | 1.45 | 2.189 | 2.900 | 75.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | trunk, step to the bleed's tap | Metal3 | 1.45 | 2.189 | 2.900 | 75.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | t_n | trunk, into the bleed | Metal3 | 1.45 | 2.189 | 2.900 | 75.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| quad | t_n | source bar riser, via array | Via2 | 6 | 1.271 | 2.400 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| bleed | t_n | drain bar riser, via array | Via2 | 8 | 2.189 | 3.200 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | vdd | source strips, worst of 17 | Metal1 | 0.16 | 0.274 | 0.360 | 76.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | vdd | source strips, worst of 17, contacts | Cont | 7 | 0.274 | 2.100 | 13.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | vdd | source strips, worst of 17, Via1 | Via1 | 1 | 0.274 | 0.400 | 68.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| load | vdd | columns, strap to the bleed's bus, each | Metal2 | 2.11 | 2.189 | 4.220 | 51.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | vdd | bus over the well tie, between the columns | Metal2 | 0.90 | 1.368 | 1.800 | 76.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bleed | vdd | bus over the well tie, beyond a column | Metal2 | 0.90 | 0.137 | 1.800 | 7.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| load | vdd | strap, worse half | Metal2 | 2.40 | 3.679 | 4.800 | 76.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| load | vdd | r1 upper head, via array | Via1 | 5 | 1.271 | 2.000 | 63.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | vdd | r1 upper head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | vdd | r1 upper head | Metal1 | 1.96 | 1.271 | 1.960 | 64.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_p | r1 strip | rppd | 2.00 | 1.271 | 2.400 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_p | r1 lower head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | vdd | r2 upper head, via array | Via1 | 5 | 1.271 | 2.000 | 63.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | vdd | r2 upper head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | vdd | r2 upper head | Metal1 | 1.96 | 1.271 | 1.960 | 64.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_n | r2 strip | rppd | 2.00 | 1.271 | 2.400 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_n | r2 lower head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | vdd | rs1 lower head, via array | Via1 | 1 | 0.132 | 0.400 | 33.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | vdd | rs1 lower head, contacts | Cont | 6 | 0.132 | 1.800 | 7.3 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | ref | rs strips, each | rppd | 2.00 | 0.132 | 2.400 | 5.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | vdd | rl1 lower head, via array | Via1 | 1 | 0.134 | 0.400 | 33.6 | ff, -20 C, 1.32 V, LO 0.3 V |
| load | vdd | rl1 lower head, contacts | Cont | 6 | 0.134 | 1.800 | 7.5 | ff, -20 C, 1.32 V, LO 0.3 V |
| load | tlo | rl strips, each | rppd | 2.00 | 0.134 | 2.400 | 5.6 | ff, -20 C, 1.32 V, LO 0.3 V |
| load | ref | rs joints, each | Metal1 | 0.30 | 0.132 | 0.360 | 36.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | ref | rs10 head, Via1 | Via1 | 1 | 0.132 | 0.400 | 33.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | ref | rs10 head, contacts | Cont | 6 | 0.132 | 1.800 | 7.3 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | tlo | rl joints, each | Metal1 | 0.30 | 0.134 | 0.360 | 37.3 | ff, -20 C, 1.32 V, LO 0.3 V |
| load | tlo | rl18 head, Via1 | Via1 | 1 | 0.134 | 0.400 | 33.6 | ff, -20 C, 1.32 V, LO 0.3 V |
| load | tlo | rl18 head, contacts | Cont | 6 | 0.134 | 1.800 | 7.5 | ff, -20 C, 1.32 V, LO 0.3 V |
| load | out_p | r1 lower head, via array | Via1 | 5 | 1.271 | 2.000 | 63.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_p | r1 lower head, via array | Via2 | 5 | 1.271 | 2.000 | 63.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_p | r1 lower head | Metal1 | 1.96 | 1.271 | 1.960 | 64.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | riser, load to t_p row | Metal3 | 0.85 | 1.271 | 1.700 | 74.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | riser, t_p row to t_n row | Metal3 | 0.45 | 0.636 | 0.900 | 70.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | t_p row drain bar, via array | Via2 | 3 | 0.635 | 1.200 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_p | t_n row drain bar, via array | Via2 | 3 | 0.636 | 1.200 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_n | r2 lower head, via array | Via1 | 5 | 1.271 | 2.000 | 63.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_n | r2 lower head, via array | Via2 | 5 | 1.271 | 2.000 | 63.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| load | out_n | r2 lower head | Metal1 | 1.96 | 1.271 | 1.960 | 64.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | riser, load to t_p row | Metal3 | 0.85 | 1.271 | 1.700 | 74.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | riser, t_p row to t_n row | Metal3 | 0.45 | 0.635 | 0.900 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | t_p row drain bar, via array | Via2 | 3 | 0.636 | 1.200 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| quad | out_n | t_n row drain bar, via array | Via2 | 3 | 0.635 | 1.200 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
