# Traps met drawing the core

The core is drawn by layout/core.py (`make layout`) and signed off by signoff/core.toml. These were met on the way.

- Widening the PCell's 0.16 um source and drain strips to 0.26 um over the whole finger, to land Via1, raised each t node from about 30 to 38 fF, because Magic's Metal1 sidewall capacitance grows quickly as the gap closes. Only a 0.22 by 0.29 um patch under each via is widened now.
- Parallel Metal2 bars couple about 0.04 fF/um at 1 um spacing. The bleed sources run straight up on Metal1 into the well tie, so no vdd bar crosses the t strips, and vbld is a short stub. In the quad the out bar next to the t bar couples more, so the two rows swap their out bars to keep out_p and out_n level.
- About 20 fF of each t node is coupling between the devices' own Metal1 strips, which grows with device width. The 64 um bleed pair gives 28.7 fF on t_p; an 80 um pair measured 30.8 fF in a scratch copy, over the 30 fF aim.
- LVS compares no resistor bodies. Each load is drawn as two 1 um strips in parallel, interdigitated with shorted dummies, which ngspice reads as 347.2 ohm against 349.1 ohm for the 2 um strip of the schematic and the reference string (0.5% low), so a change to the loads must be checked by simulation.
- Under signoff/core.toml only the core is listed, so benches/sparam.sp includes bias, ifbuf and inductor itself (else "unknown subckt xdut.xbias"). Under signoff/thetamix.toml those blocks are listed and signoff drops the deck's own copies.
- Two Metal2 boxes that only touch along an edge gave M2.a width errors; the boxes overlap now.
- A TopMetal1 bridge 2.0 um wide and flush with the MIM plate's edge, down to a Metal5 island 0.4 um below the plate, passes DRC (MIM.e and TM1.b).
- The Metal2 t bars carry up to about 3 mA at 0.2 um with single vias. signoff does not check current density, and no check of it was run here; widening the bars would add t-node capacitance.
- A Metal2 bar that ends 0.1 um past its last Via1 fails M2.c1 (endcap). The tapered bars in layout/core.py run 0.2 um past each via.
- With the strap currents sized at 80% of the limit, the quad's out_n bar carried three quarters of a switch (0.476 mA at fast_cold) on 0.2 um, 79.4% of 0.6 mA, because its riser sits off the middle of the out_n drains. The out bars now take their width from the current they carry (0.35 um there).
- M1 in 24 fingers of 3.75 um carries 5.8% less current at typ than in 18 fingers of 5 um at the same gate bias (2.60 against 2.76 mA, schematic, LO running), because M1's gate replica in the bias block is still two 5 um fingers. A change of M1's finger width must be copied by the replica.
- The PCell draws one bar contact across each rppd head. The current-density record counts it as square contacts at their pitch, six in a 2 um head.
- The wiring of a net in these notes is the sum of every extracted capacitor with one plate on the net. The README's 28.7 fF on t_p is the same sum.
- The t bars and trunks are now sized for their current, and `make current-density` checks every strap of the core against the simulated currents (notes/current-density.md).
