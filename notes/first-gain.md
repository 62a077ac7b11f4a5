# Gain of the first cut

Failure: the first complete circuit gave 9.7 dB at typ (conversion bench, schematic), against an aim of 12 dB. M1 carried only 2.46 mA, the static tail was at 0.23 V, and the buffer with its coupling lost 4.8 dB.

Causes and fixes, each from the conversion bench at typ:
- The 3 um iref replica was not a true 1/30 of M1 (finger width and drain voltage differ). It became 2.5 um, and M1 now runs at 3.2 to 3.4 mA. Gain 9.75 dB.
- Wider switches with the new LO bias (see the LO bias note) raised the tail and the switch conductance. Gain 10.9 dB.
- Ct was lowered from 0.3 to 0.23 pF (Cex 8 um square), with Lg 3.6 nH and Ls 0.4 nH to keep the match, and the load went from 300 to 350 ohm at the same switch current, so the load drop is 0.35 V. Gain 11.6 dB, S11 -18 dB at typ.
- The IF coupling went from 0.19 pF with 10 kohm to 0.5 pF with 6 kohm (see the IF noise note). Gain 11.8 dB.

The buffer still costs about 4.2 dB: the follower into 500 ohm and 0.3 pF a side gives 0.72, and the coupling divider and high-pass about 0.85.
