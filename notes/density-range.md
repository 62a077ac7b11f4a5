# Straps over their limit away from fast_cold

## Failure

The current-density record took its device currents at fast_cold only, and layout/core.py sized its straps for 3.4 mA in M1 and 2.1 mA in a bleed device. Run over ss and ff, -20 and 85 C, 1.08 and 1.32 V with the LO nominal and 3 dB above, the record found 16 pieces over 80% of their limit at ff, 85 C, 1.32 V with the LO at 0.424 V, the worst the bleed's drain bars at 83.8% (schematic, `make current-density`, previous drawing). M1 carried 3.436 mA and each bleed device 2.203 mA there, against 3.27 and 2.00 mA at fast_cold with the LO nominal.

## Cause

The servo holds the load drop and with it only the switch current. M1's current rises with temperature, supply and LO level (the t nodes sit higher with a larger LO, so M1's drain voltage rises), and the bleed takes whatever M1 gains. fast_cold is therefore not the condition of the most current in M1 or the bleed.

## Fix

The record runs at all 16 conditions, takes each piece at its worst and names the condition, and fails on a piece over 80% or a run that is missing, unsettled or unread. DESIGN_MA is about 2% over the range's worst currents. The widening pushed both t nodes over 30 fF of wiring, and the bleed was redrawn to win it back (Core redrawn for current density, with the strings beside the loads, section "Straps for the operating range, and the t nodes trimmed to 30 fF"). Both records now run in CI.

M1's finger strips are 0.16 um Metal1 from the PCell and cannot be widened. Each carries a twelfth of M1, so they reach 79.5% at the worst condition. A resize that cuts M1's finger count would push them over, and the record would fail.

## M1's finger strips after the t-node resize

On the resized core the record read M1's finger strips at 79.93% at ff, 85 C, 1.32 V with the LO at 0.424 V (M1 3.453 mA), within 80%. The reference run of the current-density bench at that condition (10 ps, reltol 1e-5, 100 ns, the last 100 LO periods) read 3.456 mA and 80.003%, over the bar by less than the record's error. The resize had raised M1's current there by about 0.5% (3.436 mA before). The replica's PMOS feed went from four master units to 3.95 (31.6 um), so M1 runs 1.25% lower at every condition. The record now reads 79.08% and the reference 79.15% (`make current-density`, and the reference on a scratch copy of the deck). The gain falls by 0.01 dB and the noise figure rises by 0.02 dB at slow_hot (12.87 and 9.73 dB, extracted).
