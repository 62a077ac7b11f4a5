# Current density of the drawn blocks

Every strap, finger strip, contact group and via group of the drawn blocks (bias, core, ifbuf) is listed by its layout script beside the GDS, with the device currents it carries and its share of each. The currents are the schematic's at every combination of ss and ff, -20 and 85 C, 1.08 and 1.32 V, and the LO nominal (0.3 V) and 3 dB above (0.424 V), 16 runs, each in both modes: with en high and the LO running, from a transient, and with en low and a reference current left on, from an operating point. Each corner takes the passives of the locked corner of its process and temperature (ss at 85 C those of slow_hot, ss at -20 C those of slow_cold, ff those of fast_cold and fast_hot, all bcs). Each current with en high is averaged over the last 20 LO periods (3.92 ns) of the transient, whose two halves must agree within 0.3% of the mean, or of the current that the device's straps are sized for where that is larger (the servo's small mirror currents still creep by a few tenths of a percent). The bench's start state, step and window are justified in Transient step, window and tolerance of each bench, section Current density. The limits are the DC averages for 11 years at 105 C of SG13G2 Process Specification, section 2.15, and rppdG2_ipspec of the kit for rppd. Each piece is listed at the condition where its use is highest, and may use at most 80% of its limit.

All 459 pieces are within 80%, the worst core source strips, worst of 13 (s_p) at 79.0% (ff, 85 C, 1.32 V, LO 0.424 V).
In bias, 202 pieces, the worst master, vrep track (vrep) at 61.7%.
In core, 177 pieces, the worst source strips, worst of 13 (s_p) at 79.0%.
In ifbuf, 80 pieces, the worst source bar, x -1.53 to 1.53 (if_n) at 73.6%.

Vias and contacts are counted per group, and the PCell's bar contacts in an rppd head are counted as square contacts at their pitch. vdd is taken as entering at its pin on the middle of the core's strap, and the gate, LO and bias lines that carry no DC current are not listed.

Made by `make current-density` from the runs in build/current_density/run (schematic).

## Device currents

The most current of each device in mA over the runs in each mode, with the condition.

| Cell | Device | en high (mA) | Condition | en low (mA) | Condition |
|---|---|---|---|---|---|
| bias | mir | 0.1 | ss, -20 C, 1.32 V, LO 0.424 V | 5.072e-05 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| bias | mc1 | 0.1091 | ff, -20 C, 1.32 V, LO 0.3 V | 0.0002783 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | moff_ref | 4.574e-06 | ff, 85 C, 1.08 V, LO 0.3 V | 0.1 | ss, -20 C, 1.32 V, LO 0.3 V, en low |
| bias | mls | 0.1767 | ff, 85 C, 1.32 V, LO 0.424 V | 0.0002736 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mnt | 0.1107 | ff, -20 C, 1.32 V, LO 0.3 V | 4.842e-09 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mrs | 0.132 | ff, -20 C, 1.32 V, LO 0.3 V | 0.0001825 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mst | 0.04486 | ff, 85 C, 1.32 V, LO 0.3 V | 6.219e-05 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | msa | 0.02497 | ff, 85 C, 1.32 V, LO 0.3 V | 3.127e-05 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | msb | 0.01993 | ff, 85 C, 1.32 V, LO 0.424 V | 3.093e-05 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mnc | 0.02042 | ff, 85 C, 1.32 V, LO 0.424 V | 3.221e-05 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mnc2 | 0.02503 | ff, 85 C, 1.32 V, LO 0.3 V | 0.0003027 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mref | 0.4316 | ff, 85 C, 1.32 V, LO 0.3 V | 3.134e-09 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| bias | mpr | 0.4316 | ff, 85 C, 1.32 V, LO 0.424 V | 8.066e-06 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mpd | 0.1091 | ff, -20 C, 1.32 V, LO 0.424 V | 5.834e-08 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| bias | mpt | 0.1107 | ff, -20 C, 1.32 V, LO 0.424 V | 2.039e-06 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mpl | 0.04371 | ff, 85 C, 1.32 V, LO 0.3 V | 1.012e-06 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mpa | 0.02498 | ff, 85 C, 1.32 V, LO 0.3 V | 3.126e-05 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mpb | 0.01991 | ff, 85 C, 1.32 V, LO 0.424 V | 3.096e-05 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mpa2 | 0.02519 | ff, 85 C, 1.32 V, LO 0.3 V | 2.269e-07 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mpb2 | 0.02044 | ff, 85 C, 1.32 V, LO 0.424 V | 3.195e-05 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | mlo | 0.04383 | ff, 85 C, 1.32 V, LO 0.424 V | 2.581e-06 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| core | m1 | 3.414 | ff, 85 C, 1.32 V, LO 0.424 V | 0.0001065 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| core | m2 | 3.414 | ff, 85 C, 1.32 V, LO 0.424 V | 0.0001065 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| core | m3 | 0.6351 | ff, -20 C, 1.32 V, LO 0.424 V | 9.989e-07 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| core | m4 | 0.6356 | ff, -20 C, 1.32 V, LO 0.424 V | 9.989e-07 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| core | m5 | 0.6351 | ff, -20 C, 1.32 V, LO 0.424 V | 9.989e-07 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| core | m6 | 0.6356 | ff, -20 C, 1.32 V, LO 0.424 V | 9.989e-07 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| core | m7 | 2.187 | ff, 85 C, 1.32 V, LO 0.424 V | 0.0001052 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| core | m8 | 2.187 | ff, 85 C, 1.32 V, LO 0.424 V | 0.0001052 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| core | r1 | 1.271 | ff, -20 C, 1.32 V, LO 0.424 V | 2.092e-06 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| core | rl | 0.1344 | ff, -20 C, 1.32 V, LO 0.3 V | 0.0002763 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| core | rs | 0.132 | ff, -20 C, 1.32 V, LO 0.3 V | 0.0001826 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| core | r2 | 1.271 | ff, -20 C, 1.32 V, LO 0.424 V | 2.092e-06 | ff, 85 C, 1.08 V, LO 0.3 V, en low |
| ifbuf | mt_n | 1.471 | ff, 85 C, 1.32 V, LO 0.424 V | 0.001929 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| ifbuf | mt_p | 1.471 | ff, 85 C, 1.32 V, LO 0.424 V | 0.001929 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| ifbuf | mf_p | 1.472 | ff, 85 C, 1.32 V, LO 0.424 V | 0.001929 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| ifbuf | mf_n | 1.472 | ff, 85 C, 1.32 V, LO 0.424 V | 0.001929 | ff, 85 C, 1.32 V, LO 0.3 V, en low |

## Pieces

| Cell | Block | Net | Piece | Layer | Width (um) or count | Current (mA) | Limit (mA) | Use (%) | Condition |
|---|---|---|---|---|---|---|---|---|---|
| bias | bias | iref | reference, mc1/mir at x 1.78, iref strips, worst of 2 | Metal1 | 0.16 | 0.050 | 0.360 | 13.9 | ss, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | iref | reference, mc1/mir at x 1.78, iref strips, worst of 2, contacts | Cont | 14 | 0.050 | 4.200 | 1.2 | ss, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | iref | reference, mc1/mir at x 1.78, iref strips, worst of 2, Via1 | Via1 | 1 | 0.050 | 0.400 | 12.5 | ss, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vss | reference, mc1/mir at x 1.78, vss strips, worst of 2 | Metal1 | 0.16 | 0.105 | 0.360 | 29.0 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | reference, mc1/mir at x 1.78, vss strips, worst of 2, contacts | Cont | 14 | 0.105 | 4.200 | 2.5 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | reference, mc1/mir at x 1.78, vss strips, worst of 2, Via1 | Via1 | 1 | 0.105 | 0.400 | 26.1 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | pd | reference, mc1/mir at x 1.78, pd strips, worst of 1 | Metal1 | 0.16 | 0.109 | 0.360 | 30.3 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | pd | reference, mc1/mir at x 1.78, pd strips, worst of 1, contacts | Cont | 14 | 0.109 | 4.200 | 2.6 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | pd | reference, mc1/mir at x 1.78, pd strips, worst of 1, Via1 | Via1 | 1 | 0.109 | 0.400 | 27.3 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | reference, moff_ref at x 7.98, vss strips, worst of 1 | Metal1 | 0.16 | 0.100 | 0.360 | 27.8 | ss, -20 C, 1.32 V, LO 0.3 V, en low |
| bias | bias | vss | reference, moff_ref at x 7.98, vss strips, worst of 1, contacts | Cont | 11 | 0.100 | 3.300 | 3.0 | ss, -20 C, 1.32 V, LO 0.3 V, en low |
| bias | bias | vss | reference, moff_ref at x 7.98, vss strips, worst of 1, Via1 | Via1 | 1 | 0.100 | 0.400 | 25.0 | ss, -20 C, 1.32 V, LO 0.3 V, en low |
| bias | bias | iref | reference, moff_ref at x 7.98, iref strips, worst of 1 | Metal1 | 0.16 | 0.100 | 0.360 | 27.8 | ss, -20 C, 1.32 V, LO 0.3 V, en low |
| bias | bias | iref | reference, moff_ref at x 7.98, iref strips, worst of 1, contacts | Cont | 11 | 0.100 | 3.300 | 3.0 | ss, -20 C, 1.32 V, LO 0.3 V, en low |
| bias | bias | iref | reference, moff_ref at x 7.98, iref strips, worst of 1, Via1 | Via1 | 1 | 0.100 | 0.400 | 25.0 | ss, -20 C, 1.32 V, LO 0.3 V, en low |
| bias | bias | tlo | tail, mls/mnt/mrs at x 1.78, tlo strips, worst of 2 | Metal1 | 0.16 | 0.118 | 0.360 | 32.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | tlo | tail, mls/mnt/mrs at x 1.78, tlo strips, worst of 2, contacts | Cont | 14 | 0.118 | 4.200 | 2.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | tlo | tail, mls/mnt/mrs at x 1.78, tlo strips, worst of 2, Via1 | Via1 | 1 | 0.118 | 0.400 | 29.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vss | tail, mls/mnt/mrs at x 1.78, vss strips, worst of 4 | Metal1 | 0.16 | 0.121 | 0.360 | 33.7 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | tail, mls/mnt/mrs at x 1.78, vss strips, worst of 4, contacts | Cont | 14 | 0.121 | 4.200 | 2.9 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | tail, mls/mnt/mrs at x 1.78, vss strips, worst of 4, Via1 | Via1 | 1 | 0.121 | 0.400 | 30.3 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vtail | tail, mls/mnt/mrs at x 1.78, vtail strips, worst of 1 | Metal1 | 0.16 | 0.111 | 0.360 | 30.7 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vtail | tail, mls/mnt/mrs at x 1.78, vtail strips, worst of 1, contacts | Cont | 14 | 0.111 | 4.200 | 2.6 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vtail | tail, mls/mnt/mrs at x 1.78, vtail strips, worst of 1, Via1 | Via1 | 1 | 0.111 | 0.400 | 27.7 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | ref | tail, mls/mnt/mrs at x 1.78, ref strips, worst of 1 | Metal1 | 0.16 | 0.132 | 0.360 | 36.7 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | ref | tail, mls/mnt/mrs at x 1.78, ref strips, worst of 1, contacts | Cont | 14 | 0.132 | 4.200 | 3.1 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | ref | tail, mls/mnt/mrs at x 1.78, ref strips, worst of 1, Via1 | Via1 | 1 | 0.132 | 0.400 | 33.0 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | tail, mst at x 8.84, vss strips, worst of 1 | Metal1 | 0.16 | 0.045 | 0.360 | 12.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | tail, mst at x 8.84, vss strips, worst of 1, contacts | Cont | 11 | 0.045 | 3.300 | 1.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | tail, mst at x 8.84, vss strips, worst of 1, Via1 | Via1 | 1 | 0.045 | 0.400 | 11.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | tail, mst at x 8.84, stail strips, worst of 1 | Metal1 | 0.16 | 0.045 | 0.360 | 12.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | tail, mst at x 8.84, stail strips, worst of 1, contacts | Cont | 11 | 0.045 | 3.300 | 1.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | tail, mst at x 8.84, stail strips, worst of 1, Via1 | Via1 | 1 | 0.045 | 0.400 | 11.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | servo, msa/msb at x 1.78, da strips, worst of 2 | Metal1 | 0.16 | 0.012 | 0.360 | 3.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | servo, msa/msb at x 1.78, da strips, worst of 2, contacts | Cont | 6 | 0.012 | 1.800 | 0.7 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | servo, msa/msb at x 1.78, da strips, worst of 2, Via1 | Via1 | 1 | 0.012 | 0.400 | 3.1 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | servo, msa/msb at x 1.78, stail strips, worst of 2 | Metal1 | 0.16 | 0.022 | 0.360 | 6.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | servo, msa/msb at x 1.78, stail strips, worst of 2, contacts | Cont | 6 | 0.022 | 1.800 | 1.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | servo, msa/msb at x 1.78, stail strips, worst of 2, Via1 | Via1 | 1 | 0.022 | 0.400 | 5.6 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | db | servo, msa/msb at x 1.78, db strips, worst of 1 | Metal1 | 0.16 | 0.020 | 0.360 | 5.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | db | servo, msa/msb at x 1.78, db strips, worst of 1, contacts | Cont | 6 | 0.020 | 1.800 | 1.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | db | servo, msa/msb at x 1.78, db strips, worst of 1, Via1 | Via1 | 1 | 0.020 | 0.400 | 5.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | servo, mnc/mnc2 at x 10.26, dc strips, worst of 3 | Metal1 | 0.16 | 0.010 | 0.360 | 2.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | servo, mnc/mnc2 at x 10.26, dc strips, worst of 3, contacts | Cont | 11 | 0.010 | 3.300 | 0.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | servo, mnc/mnc2 at x 10.26, dc strips, worst of 3, Via1 | Via1 | 1 | 0.010 | 0.400 | 2.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vss | servo, mnc/mnc2 at x 10.26, vss strips, worst of 4 | Metal1 | 0.16 | 0.011 | 0.360 | 3.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | servo, mnc/mnc2 at x 10.26, vss strips, worst of 4, contacts | Cont | 11 | 0.011 | 3.300 | 0.3 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | servo, mnc/mnc2 at x 10.26, vss strips, worst of 4, Via1 | Via1 | 1 | 0.011 | 0.400 | 2.8 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vbld | servo, mnc/mnc2 at x 10.26, vbld strips, worst of 2 | Metal1 | 0.16 | 0.013 | 0.360 | 3.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vbld | servo, mnc/mnc2 at x 10.26, vbld strips, worst of 2, contacts | Cont | 11 | 0.013 | 3.300 | 0.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vbld | servo, mnc/mnc2 at x 10.26, vbld strips, worst of 2, Via1 | Via1 | 1 | 0.013 | 0.400 | 3.1 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 0.00, vrep strips, worst of 1 | Metal1 | 0.16 | 0.144 | 0.360 | 40.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 0.00, vrep strips, worst of 1, contacts | Cont | 11 | 0.144 | 3.300 | 4.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 0.00, vrep strips, worst of 1, Via1 | Via1 | 1 | 0.144 | 0.400 | 36.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 0.00, sret strips, worst of 1 | Metal1 | 0.16 | 0.144 | 0.360 | 40.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 0.00, sret strips, worst of 1, contacts | Cont | 11 | 0.144 | 3.300 | 4.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 0.00, sret strips, worst of 1, Via1 | Via1 | 1 | 0.144 | 0.400 | 36.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 1.41, vrep strips, worst of 1 | Metal1 | 0.16 | 0.144 | 0.360 | 40.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 1.41, vrep strips, worst of 1, contacts | Cont | 11 | 0.144 | 3.300 | 4.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 1.41, vrep strips, worst of 1, Via1 | Via1 | 1 | 0.144 | 0.400 | 36.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 1.41, sret strips, worst of 1 | Metal1 | 0.16 | 0.144 | 0.360 | 40.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 1.41, sret strips, worst of 1, contacts | Cont | 11 | 0.144 | 3.300 | 4.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 1.41, sret strips, worst of 1, Via1 | Via1 | 1 | 0.144 | 0.400 | 36.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 2.82, vrep strips, worst of 1 | Metal1 | 0.16 | 0.144 | 0.360 | 40.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 2.82, vrep strips, worst of 1, contacts | Cont | 11 | 0.144 | 3.300 | 4.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, mref at x 2.82, vrep strips, worst of 1, Via1 | Via1 | 1 | 0.144 | 0.400 | 36.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 2.82, sret strips, worst of 1 | Metal1 | 0.16 | 0.144 | 0.360 | 40.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 2.82, sret strips, worst of 1, contacts | Cont | 11 | 0.144 | 3.300 | 4.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, mref at x 2.82, sret strips, worst of 1, Via1 | Via1 | 1 | 0.144 | 0.400 | 36.0 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | master, mpr at x 1.78, vdd strips, worst of 2 | Metal1 | 0.16 | 0.054 | 0.360 | 15.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 1.78, vdd strips, worst of 2, contacts | Cont | 11 | 0.054 | 3.300 | 1.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 1.78, vdd strips, worst of 2, Via1 | Via1 | 1 | 0.054 | 0.400 | 13.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 1.78, vrep strips, worst of 1 | Metal1 | 0.16 | 0.108 | 0.360 | 30.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 1.78, vrep strips, worst of 1, contacts | Cont | 11 | 0.108 | 3.300 | 3.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 1.78, vrep strips, worst of 1, Via1 | Via1 | 1 | 0.108 | 0.400 | 27.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpd at x 4.44, vdd strips, worst of 2 | Metal1 | 0.16 | 0.055 | 0.360 | 15.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpd at x 4.44, vdd strips, worst of 2, contacts | Cont | 11 | 0.055 | 3.300 | 1.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpd at x 4.44, vdd strips, worst of 2, Via1 | Via1 | 1 | 0.055 | 0.400 | 13.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | pd | master, mpd at x 4.44, pd strips, worst of 1 | Metal1 | 0.16 | 0.109 | 0.360 | 30.3 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | pd | master, mpd at x 4.44, pd strips, worst of 1, contacts | Cont | 11 | 0.109 | 3.300 | 3.3 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | pd | master, mpd at x 4.44, pd strips, worst of 1, Via1 | Via1 | 1 | 0.109 | 0.400 | 27.3 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 7.10, vdd strips, worst of 2 | Metal1 | 0.16 | 0.054 | 0.360 | 15.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 7.10, vdd strips, worst of 2, contacts | Cont | 11 | 0.054 | 3.300 | 1.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 7.10, vdd strips, worst of 2, Via1 | Via1 | 1 | 0.054 | 0.400 | 13.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 7.10, vrep strips, worst of 1 | Metal1 | 0.16 | 0.108 | 0.360 | 30.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 7.10, vrep strips, worst of 1, contacts | Cont | 11 | 0.108 | 3.300 | 3.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 7.10, vrep strips, worst of 1, Via1 | Via1 | 1 | 0.108 | 0.400 | 27.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpt at x 9.76, vdd strips, worst of 2 | Metal1 | 0.16 | 0.055 | 0.360 | 15.4 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpt at x 9.76, vdd strips, worst of 2, contacts | Cont | 11 | 0.055 | 3.300 | 1.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpt at x 9.76, vdd strips, worst of 2, Via1 | Via1 | 1 | 0.055 | 0.400 | 13.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vtail | master, mpt at x 9.76, vtail strips, worst of 1 | Metal1 | 0.16 | 0.111 | 0.360 | 30.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vtail | master, mpt at x 9.76, vtail strips, worst of 1, contacts | Cont | 11 | 0.111 | 3.300 | 3.4 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vtail | master, mpt at x 9.76, vtail strips, worst of 1, Via1 | Via1 | 1 | 0.111 | 0.400 | 27.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 12.42, vdd strips, worst of 2 | Metal1 | 0.16 | 0.054 | 0.360 | 15.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 12.42, vdd strips, worst of 2, contacts | Cont | 11 | 0.054 | 3.300 | 1.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 12.42, vdd strips, worst of 2, Via1 | Via1 | 1 | 0.054 | 0.400 | 13.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 12.42, vrep strips, worst of 1 | Metal1 | 0.16 | 0.108 | 0.360 | 30.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 12.42, vrep strips, worst of 1, contacts | Cont | 11 | 0.108 | 3.300 | 3.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 12.42, vrep strips, worst of 1, Via1 | Via1 | 1 | 0.108 | 0.400 | 27.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpl at x 15.08, vdd strips, worst of 1 | Metal1 | 0.16 | 0.044 | 0.360 | 12.1 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | master, mpl at x 15.08, vdd strips, worst of 1, contacts | Cont | 11 | 0.044 | 3.300 | 1.3 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | master, mpl at x 15.08, vdd strips, worst of 1, Via1 | Via1 | 1 | 0.044 | 0.400 | 10.9 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vlo | master, mpl at x 15.08, vlo strips, worst of 1 | Metal1 | 0.16 | 0.044 | 0.360 | 12.1 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vlo | master, mpl at x 15.08, vlo strips, worst of 1, contacts | Cont | 11 | 0.044 | 3.300 | 1.3 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vlo | master, mpl at x 15.08, vlo strips, worst of 1, Via1 | Via1 | 1 | 0.044 | 0.400 | 10.9 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | master, mpr at x 16.86, vdd strips, worst of 2 | Metal1 | 0.16 | 0.054 | 0.360 | 15.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 16.86, vdd strips, worst of 2, contacts | Cont | 11 | 0.054 | 3.300 | 1.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | master, mpr at x 16.86, vdd strips, worst of 2, Via1 | Via1 | 1 | 0.054 | 0.400 | 13.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 16.86, vrep strips, worst of 1 | Metal1 | 0.16 | 0.108 | 0.360 | 30.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 16.86, vrep strips, worst of 1, contacts | Cont | 11 | 0.108 | 3.300 | 3.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, mpr at x 16.86, vrep strips, worst of 1, Via1 | Via1 | 1 | 0.108 | 0.400 | 27.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | da | loads, mpa/mpb at x 2.28, da strips, worst of 2 | Metal1 | 0.16 | 0.012 | 0.360 | 3.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | loads, mpa/mpb at x 2.28, da strips, worst of 2, contacts | Cont | 11 | 0.012 | 3.300 | 0.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | loads, mpa/mpb at x 2.28, da strips, worst of 2, Via1 | Via1 | 1 | 0.012 | 0.400 | 3.1 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | loads, mpa/mpb at x 2.28, vdd strips, worst of 2 | Metal1 | 0.16 | 0.022 | 0.360 | 6.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | loads, mpa/mpb at x 2.28, vdd strips, worst of 2, contacts | Cont | 11 | 0.022 | 3.300 | 0.7 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | loads, mpa/mpb at x 2.28, vdd strips, worst of 2, Via1 | Via1 | 1 | 0.022 | 0.400 | 5.6 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | db | loads, mpa/mpb at x 2.28, db strips, worst of 1 | Metal1 | 0.16 | 0.020 | 0.360 | 5.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | db | loads, mpa/mpb at x 2.28, db strips, worst of 1, contacts | Cont | 11 | 0.020 | 3.300 | 0.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | db | loads, mpa/mpb at x 2.28, db strips, worst of 1, Via1 | Via1 | 1 | 0.020 | 0.400 | 5.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vbld | loads, mpa2/mpb2 at x 8.70, vbld strips, worst of 2 | Metal1 | 0.16 | 0.013 | 0.360 | 3.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vbld | loads, mpa2/mpb2 at x 8.70, vbld strips, worst of 2, contacts | Cont | 11 | 0.013 | 3.300 | 0.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vbld | loads, mpa2/mpb2 at x 8.70, vbld strips, worst of 2, Via1 | Via1 | 1 | 0.013 | 0.400 | 3.1 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | loads, mpa2/mpb2 at x 8.70, vdd strips, worst of 2 | Metal1 | 0.16 | 0.023 | 0.360 | 6.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | loads, mpa2/mpb2 at x 8.70, vdd strips, worst of 2, contacts | Cont | 11 | 0.023 | 3.300 | 0.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | loads, mpa2/mpb2 at x 8.70, vdd strips, worst of 2, Via1 | Via1 | 1 | 0.023 | 0.400 | 5.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | loads, mpa2/mpb2 at x 8.70, dc strips, worst of 1 | Metal1 | 0.16 | 0.020 | 0.360 | 5.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | loads, mpa2/mpb2 at x 8.70, dc strips, worst of 1, contacts | Cont | 11 | 0.020 | 3.300 | 0.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | loads, mpa2/mpb2 at x 8.70, dc strips, worst of 1, Via1 | Via1 | 1 | 0.020 | 0.400 | 5.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vlo | park, mlo at x 0.00, vlo strips, worst of 1 | Metal1 | 0.16 | 0.044 | 0.360 | 12.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vlo | park, mlo at x 0.00, vlo strips, worst of 1, contacts | Cont | 8 | 0.044 | 2.400 | 1.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vlo | park, mlo at x 0.00, vlo strips, worst of 1, Via1 | Via1 | 1 | 0.044 | 0.400 | 11.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | tlo | park, mlo at x 0.00, tlo strips, worst of 1 | Metal1 | 0.16 | 0.044 | 0.360 | 12.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | tlo | park, mlo at x 0.00, tlo strips, worst of 1, contacts | Cont | 8 | 0.044 | 2.400 | 1.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | tlo | park, mlo at x 0.00, tlo strips, worst of 1, Via1 | Via1 | 1 | 0.044 | 0.400 | 11.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | iref | reference, iref track | Metal2 | 0.20 | 0.100 | 0.600 | 16.7 | ff, 85 C, 1.32 V, LO 0.3 V, en low |
| bias | bias | pd | reference, pd track | Metal2 | 0.20 | 0.109 | 0.600 | 18.2 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | pd | reference, pd track to line | Via2 | 1 | 0.109 | 0.400 | 27.3 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | reference, vss track | Metal2 | 0.40 | 0.209 | 0.800 | 26.1 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | reference, vss track to line, via array | Via2 | 2 | 0.209 | 0.800 | 26.1 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | tlo | tail, tlo track | Metal2 | 0.20 | 0.177 | 0.600 | 29.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | tlo | tail, tlo track to line | Via2 | 1 | 0.177 | 0.400 | 44.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vtail | tail, vtail track | Metal2 | 0.20 | 0.111 | 0.600 | 18.4 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | vtail | tail, vtail track to line | Via2 | 1 | 0.111 | 0.400 | 27.7 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | ref | tail, ref track | Metal2 | 0.20 | 0.132 | 0.600 | 22.0 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | ref | tail, ref track to line | Via2 | 1 | 0.132 | 0.400 | 33.0 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | tail, stail track | Metal2 | 0.20 | 0.045 | 0.600 | 7.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | tail, stail track to line | Via2 | 1 | 0.045 | 0.400 | 11.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | tail, vss track | Metal2 | 0.45 | 0.462 | 0.900 | 51.4 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vss | tail, vss track to line, via array | Via2 | 4 | 0.462 | 1.600 | 28.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | da | servo, da track | Metal2 | 0.20 | 0.025 | 0.600 | 4.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | servo, da track to line | Via2 | 1 | 0.025 | 0.400 | 6.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | servo, stail track | Metal2 | 0.20 | 0.045 | 0.600 | 7.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | servo, stail track to line | Via2 | 1 | 0.045 | 0.400 | 11.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | db | servo, db track | Metal2 | 0.20 | 0.020 | 0.600 | 3.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | db | servo, db track to line | Via2 | 1 | 0.020 | 0.400 | 5.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | servo, dc track | Metal2 | 0.20 | 0.020 | 0.600 | 3.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | servo, dc track to line | Via2 | 1 | 0.020 | 0.400 | 5.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vbld | servo, vbld track | Metal2 | 0.20 | 0.025 | 0.600 | 4.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vbld | servo, vbld track to line | Via2 | 1 | 0.025 | 0.400 | 6.3 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | servo, vss track | Metal2 | 0.40 | 0.045 | 0.800 | 5.7 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vss | servo, vss track to line | Via2 | 1 | 0.045 | 0.400 | 11.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, vrep track | Metal2 | 0.35 | 0.432 | 0.700 | 61.7 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | replica, vrep track to line, via array | Via2 | 2 | 0.432 | 0.800 | 53.9 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | sret | replica, sret track | Metal2 | 0.35 | 0.432 | 0.700 | 61.7 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | master, vrep track | Metal2 | 0.35 | 0.432 | 0.700 | 61.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vrep | master, vrep track to line, via array | Via2 | 2 | 0.432 | 0.800 | 54.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | pd | master, pd track | Metal2 | 0.20 | 0.109 | 0.600 | 18.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | pd | master, pd track to line | Via2 | 1 | 0.109 | 0.400 | 27.3 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vtail | master, vtail track | Metal2 | 0.20 | 0.111 | 0.600 | 18.4 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vtail | master, vtail track to line | Via2 | 1 | 0.111 | 0.400 | 27.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vlo | master, vlo track | Metal2 | 0.20 | 0.044 | 0.600 | 7.3 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vlo | master, vlo track to line | Via2 | 1 | 0.044 | 0.400 | 10.9 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | master, vdd track | Metal2 | 0.60 | 0.695 | 1.200 | 57.9 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | master, vdd track to line, via array | Via2 | 4 | 0.695 | 1.600 | 43.4 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | loads, da track | Metal2 | 0.20 | 0.025 | 0.600 | 4.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | loads, da track to line | Via2 | 1 | 0.025 | 0.400 | 6.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | db | loads, db track | Metal2 | 0.20 | 0.020 | 0.600 | 3.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | db | loads, db track to line | Via2 | 1 | 0.020 | 0.400 | 5.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vbld | loads, vbld track | Metal2 | 0.20 | 0.025 | 0.600 | 4.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vbld | loads, vbld track to line | Via2 | 1 | 0.025 | 0.400 | 6.3 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | dc | loads, dc track | Metal2 | 0.20 | 0.020 | 0.600 | 3.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | loads, dc track to line | Via2 | 1 | 0.020 | 0.400 | 5.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | loads, vdd track | Metal2 | 0.40 | 0.090 | 0.800 | 11.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vdd | loads, vdd track to line, via array | Via2 | 2 | 0.090 | 0.800 | 11.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vlo | park, vlo track | Metal2 | 0.20 | 0.044 | 0.600 | 7.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vlo | park, vlo track to line | Via2 | 1 | 0.044 | 0.400 | 11.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | tlo | park, tlo track | Metal2 | 0.20 | 0.044 | 0.600 | 7.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | tlo | park, tlo track to line | Via2 | 1 | 0.044 | 0.400 | 11.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vss | vss line | Metal3 | 1.20 | 0.717 | 2.400 | 29.9 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vdd | vdd line | Metal3 | 1.20 | 0.785 | 2.400 | 32.7 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | pd | pd line | Metal3 | 0.30 | 0.109 | 0.600 | 18.2 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | tlo | tlo line | Metal3 | 0.30 | 0.044 | 0.600 | 7.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | ref | ref line | Metal3 | 0.30 | 0.132 | 0.600 | 22.0 | ff, -20 C, 1.32 V, LO 0.3 V |
| bias | bias | stail | stail line | Metal3 | 0.30 | 0.045 | 0.600 | 7.5 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | da | da line | Metal3 | 0.30 | 0.025 | 0.600 | 4.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | db | db line | Metal3 | 0.30 | 0.020 | 0.600 | 3.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | dc | dc line | Metal3 | 0.30 | 0.020 | 0.600 | 3.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vtail | vtail line | Metal3 | 0.30 | 0.111 | 0.600 | 18.4 | ff, -20 C, 1.32 V, LO 0.424 V |
| bias | bias | vbld | vbld line | Metal3 | 0.30 | 0.025 | 0.600 | 4.2 | ff, 85 C, 1.32 V, LO 0.3 V |
| bias | bias | vrep | vrep line | Metal3 | 0.35 | 0.432 | 0.700 | 61.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| bias | bias | vlo | vlo line | Metal3 | 0.30 | 0.044 | 0.600 | 7.3 | ff, 85 C, 1.32 V, LO 0.3 V |
| core | gm | s_p | source bar, x -14.14 to -12.99 | Metal2 | 2.20 | 3.414 | 4.400 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -12.99 to -11.97 | Metal2 | 2.10 | 3.272 | 4.200 | 77.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -11.97 to -10.95 | Metal2 | 1.95 | 2.987 | 3.900 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -10.95 to -9.93 | Metal2 | 1.75 | 2.703 | 3.500 | 77.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -9.93 to -8.91 | Metal2 | 1.55 | 2.418 | 3.100 | 78.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -8.91 to -7.89 | Metal2 | 1.40 | 2.134 | 2.800 | 76.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -7.89 to -6.87 | Metal2 | 1.20 | 1.849 | 2.400 | 77.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -6.87 to -5.85 | Metal2 | 1.05 | 1.565 | 2.100 | 74.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -5.85 to -4.83 | Metal2 | 0.85 | 1.280 | 1.700 | 75.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -4.83 to -3.81 | Metal2 | 0.65 | 0.996 | 1.300 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -3.81 to -2.79 | Metal2 | 0.50 | 0.711 | 1.000 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source bar, x -2.79 to -0.75 | Metal2 | 0.20 | 0.427 | 0.600 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source strips, worst of 13 | Metal1 | 0.16 | 0.285 | 0.360 | 79.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source strips, worst of 13, contacts | Cont | 11 | 0.285 | 3.300 | 8.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_p | source strips, worst of 13, Via1 | Via1 | 1 | 0.285 | 0.400 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -12.48 to -11.46 | Metal2 | 0.20 | 0.285 | 0.600 | 47.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -11.46 to -10.44 | Metal2 | 0.40 | 0.569 | 0.800 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -10.44 to -9.42 | Metal2 | 0.55 | 0.854 | 1.100 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -9.42 to -8.40 | Metal2 | 0.75 | 1.138 | 1.500 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -8.40 to -7.38 | Metal2 | 0.95 | 1.423 | 1.900 | 74.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -7.38 to -6.36 | Metal2 | 1.10 | 1.707 | 2.200 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -6.36 to -5.88 | Metal2 | 1.30 | 1.992 | 2.600 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -5.88 to -5.34 | Metal2 | 0.95 | 1.423 | 1.900 | 74.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -5.34 to -4.32 | Metal2 | 0.75 | 1.138 | 1.500 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -4.32 to -3.30 | Metal2 | 0.55 | 0.854 | 1.100 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -3.30 to -2.28 | Metal2 | 0.40 | 0.569 | 0.800 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar, x -2.28 to -1.26 | Metal2 | 0.20 | 0.285 | 0.600 | 47.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain strips, worst of 12 | Metal1 | 0.16 | 0.285 | 0.360 | 79.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain strips, worst of 12, contacts | Cont | 11 | 0.285 | 3.300 | 8.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain strips, worst of 12, Via1 | Via1 | 1 | 0.285 | 0.400 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | drain bar riser, via array | Via2 | 12 | 3.414 | 4.800 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 0.75 to 2.79 | Metal2 | 0.20 | 0.427 | 0.600 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 2.79 to 3.81 | Metal2 | 0.50 | 0.711 | 1.000 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 3.81 to 4.83 | Metal2 | 0.65 | 0.996 | 1.300 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 4.83 to 5.85 | Metal2 | 0.85 | 1.280 | 1.700 | 75.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 5.85 to 6.87 | Metal2 | 1.05 | 1.565 | 2.100 | 74.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 6.87 to 7.89 | Metal2 | 1.20 | 1.849 | 2.400 | 77.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 7.89 to 8.91 | Metal2 | 1.40 | 2.134 | 2.800 | 76.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 8.91 to 9.93 | Metal2 | 1.55 | 2.418 | 3.100 | 78.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 9.93 to 10.95 | Metal2 | 1.75 | 2.703 | 3.500 | 77.2 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 10.95 to 11.97 | Metal2 | 1.95 | 2.987 | 3.900 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 11.97 to 12.99 | Metal2 | 2.10 | 3.272 | 4.200 | 77.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source bar, x 12.99 to 14.14 | Metal2 | 2.20 | 3.414 | 4.400 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source strips, worst of 13 | Metal1 | 0.16 | 0.285 | 0.360 | 79.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source strips, worst of 13, contacts | Cont | 11 | 0.285 | 3.300 | 8.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | s_n | source strips, worst of 13, Via1 | Via1 | 1 | 0.285 | 0.400 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 1.26 to 2.28 | Metal2 | 0.20 | 0.285 | 0.600 | 47.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 2.28 to 3.30 | Metal2 | 0.40 | 0.569 | 0.800 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 3.30 to 4.32 | Metal2 | 0.55 | 0.854 | 1.100 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 4.32 to 5.34 | Metal2 | 0.75 | 1.138 | 1.500 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 5.34 to 5.88 | Metal2 | 0.95 | 1.423 | 1.900 | 74.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 5.88 to 6.36 | Metal2 | 1.30 | 1.992 | 2.600 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 6.36 to 7.38 | Metal2 | 1.10 | 1.707 | 2.200 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 7.38 to 8.40 | Metal2 | 0.95 | 1.423 | 1.900 | 74.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 8.40 to 9.42 | Metal2 | 0.75 | 1.138 | 1.500 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 9.42 to 10.44 | Metal2 | 0.55 | 0.854 | 1.100 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 10.44 to 11.46 | Metal2 | 0.40 | 0.569 | 0.800 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar, x 11.46 to 12.48 | Metal2 | 0.20 | 0.285 | 0.600 | 47.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain strips, worst of 12 | Metal1 | 0.16 | 0.285 | 0.360 | 79.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain strips, worst of 12, contacts | Cont | 11 | 0.285 | 3.300 | 8.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain strips, worst of 12, Via1 | Via1 | 1 | 0.285 | 0.400 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | drain bar riser, via array | Via2 | 12 | 3.414 | 4.800 | 71.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source bar, x -5.88 to -4.08 | Metal2 | 0.85 | 1.271 | 1.700 | 74.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source bar, x -4.08 to -3.06 | Metal2 | 0.80 | 1.191 | 1.600 | 74.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source bar, x -3.06 to -2.04 | Metal2 | 0.70 | 1.032 | 1.400 | 73.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source bar, x -2.04 to -1.02 | Metal2 | 0.60 | 0.874 | 1.200 | 72.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source bar, x -1.02 to 0.00 | Metal2 | 0.50 | 0.715 | 1.000 | 71.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source bar, x 0.00 to 1.02 | Metal2 | 0.40 | 0.556 | 0.800 | 69.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source bar, x 1.02 to 4.08 | Metal2 | 0.20 | 0.397 | 0.600 | 66.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source strips, worst of 9 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source strips, worst of 9, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source strips, worst of 9, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | drain bar, t_p row | Metal2 | 0.35 | 0.477 | 0.700 | 68.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | drain strips, t_p row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | drain strips, t_p row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | drain strips, t_p row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | drain bar, t_p row | Metal2 | 0.20 | 0.318 | 0.600 | 52.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | drain strips, t_p row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | drain strips, t_p row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | drain strips, t_p row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source bar, x -4.08 to -1.02 | Metal2 | 0.20 | 0.397 | 0.600 | 66.2 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source bar, x -1.02 to 0.00 | Metal2 | 0.40 | 0.556 | 0.800 | 69.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source bar, x 0.00 to 1.02 | Metal2 | 0.50 | 0.715 | 1.000 | 71.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source bar, x 1.02 to 2.04 | Metal2 | 0.60 | 0.873 | 1.200 | 72.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source bar, x 2.04 to 3.06 | Metal2 | 0.70 | 1.032 | 1.400 | 73.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source bar, x 3.06 to 4.08 | Metal2 | 0.80 | 1.191 | 1.600 | 74.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source bar, x 4.08 to 5.88 | Metal2 | 0.85 | 1.271 | 1.700 | 74.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source strips, worst of 9 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source strips, worst of 9, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source strips, worst of 9, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | drain bar, t_n row | Metal2 | 0.20 | 0.318 | 0.600 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | drain strips, t_n row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | drain strips, t_n row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | drain strips, t_n row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | drain bar, t_n row | Metal2 | 0.35 | 0.476 | 0.700 | 68.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | drain strips, t_n row, worst of 4 | Metal1 | 0.16 | 0.159 | 0.360 | 44.1 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | drain strips, t_n row, worst of 4, contacts | Cont | 8 | 0.159 | 2.400 | 6.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | drain strips, t_n row, worst of 4, Via1 | Via1 | 1 | 0.159 | 0.400 | 39.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain bar, x -3.57 to -2.55 | Metal2 | 1.25 | 1.914 | 2.500 | 76.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain bar, x -2.55 to -1.53 | Metal2 | 1.10 | 1.640 | 2.200 | 74.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain bar, x -1.53 to -0.51 | Metal2 | 0.90 | 1.367 | 1.800 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain bar, x -0.51 to 0.51 | Metal2 | 0.75 | 1.094 | 1.500 | 72.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain bar, x 0.51 to 1.53 | Metal2 | 0.55 | 0.820 | 1.100 | 74.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain bar, x 1.53 to 2.55 | Metal2 | 0.40 | 0.547 | 0.800 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain bar, x 2.55 to 3.57 | Metal2 | 0.20 | 0.273 | 0.600 | 45.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain strips, worst of 8 | Metal1 | 0.16 | 0.273 | 0.360 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain strips, worst of 8, contacts | Cont | 7 | 0.273 | 2.100 | 13.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain strips, worst of 8, Via1 | Via1 | 1 | 0.273 | 0.400 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, bridge end at x -4.59, via array | Via2 | 4 | 1.094 | 1.600 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, bridge end at x -4.59, via array | Via3 | 4 | 1.094 | 1.600 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, bridge end at x 4.59, via array | Via2 | 4 | 1.094 | 1.600 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, bridge end at x 4.59, via array | Via3 | 4 | 1.094 | 1.600 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, bridge, x -4.59 to 4.59 | Metal4 | 0.75 | 1.094 | 1.500 | 72.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, x -7.65 to -6.63 | Metal2 | 0.20 | 0.273 | 0.600 | 45.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, x -6.63 to -5.61 | Metal2 | 0.40 | 0.547 | 0.800 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, x -5.61 to -4.59 | Metal2 | 0.55 | 0.820 | 1.100 | 74.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, x 4.59 to 5.61 | Metal2 | 0.90 | 1.367 | 1.800 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, x 5.61 to 6.63 | Metal2 | 0.40 | 0.547 | 0.800 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar, x 6.63 to 7.65 | Metal2 | 0.20 | 0.273 | 0.600 | 45.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain strips, worst of 8 | Metal1 | 0.16 | 0.273 | 0.360 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain strips, worst of 8, contacts | Cont | 7 | 0.273 | 2.100 | 13.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain strips, worst of 8, Via1 | Via1 | 1 | 0.273 | 0.400 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_p | trunk, transconductor to quad | Metal3 | 2.20 | 3.414 | 4.400 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | trunk, quad to bleed | Metal3 | 1.45 | 2.187 | 2.900 | 75.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | trunk, step to the bleed's tap | Metal3 | 1.45 | 2.187 | 2.900 | 75.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | trunk, into the bleed | Metal3 | 1.45 | 2.187 | 2.900 | 75.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | quad | t_p | source bar riser, via array | Via2 | 6 | 1.271 | 2.400 | 52.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | bleed | t_p | drain bar riser, via array | Via2 | 8 | 2.187 | 3.200 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | gm | t_n | trunk, transconductor to quad | Metal3 | 2.20 | 3.414 | 4.400 | 77.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | trunk, quad to bleed | Metal3 | 1.45 | 2.187 | 2.900 | 75.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | trunk, step to the bleed's tap | Metal3 | 1.45 | 2.187 | 2.900 | 75.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | trunk, into the bleed | Metal3 | 1.45 | 2.187 | 2.900 | 75.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | quad | t_n | source bar riser, via array | Via2 | 6 | 1.271 | 2.400 | 52.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | bleed | t_n | drain bar riser, via array | Via2 | 8 | 2.187 | 3.200 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | vdd | source strips, worst of 17 | Metal1 | 0.16 | 0.273 | 0.360 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | vdd | source strips, worst of 17, contacts | Cont | 7 | 0.273 | 2.100 | 13.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | vdd | source strips, worst of 17, Via1 | Via1 | 1 | 0.273 | 0.400 | 68.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | load | vdd | columns, strap to the bleed's bus, each | Metal2 | 2.11 | 2.187 | 4.220 | 51.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | vdd | bus over the well tie, between the columns | Metal2 | 0.90 | 1.367 | 1.800 | 75.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | bleed | vdd | bus over the well tie, beyond a column | Metal2 | 0.90 | 0.137 | 1.800 | 7.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | load | vdd | strap, worse half | Metal2 | 2.40 | 3.678 | 4.800 | 76.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| core | load | vdd | r1 upper head, via array | Via1 | 5 | 1.271 | 2.000 | 63.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | vdd | r1 upper head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | vdd | r1 upper head | Metal1 | 1.96 | 1.271 | 1.960 | 64.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_p | r1 strip | rppd | 2.00 | 1.271 | 2.400 | 52.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_p | r1 lower head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | vdd | r2 upper head, via array | Via1 | 5 | 1.271 | 2.000 | 63.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | vdd | r2 upper head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | vdd | r2 upper head | Metal1 | 1.96 | 1.271 | 1.960 | 64.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_n | r2 strip | rppd | 2.00 | 1.271 | 2.400 | 52.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_n | r2 lower head, contacts | Cont | 6 | 1.271 | 1.800 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | vdd | rs1 lower head, via array | Via1 | 1 | 0.132 | 0.400 | 33.0 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | vdd | rs1 lower head, contacts | Cont | 6 | 0.132 | 1.800 | 7.3 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | ref | rs strips, each | rppd | 2.00 | 0.132 | 2.400 | 5.5 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | vdd | rl1 lower head, via array | Via1 | 1 | 0.134 | 0.400 | 33.6 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | vdd | rl1 lower head, contacts | Cont | 6 | 0.134 | 1.800 | 7.5 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | tlo | rl strips, each | rppd | 2.00 | 0.134 | 2.400 | 5.6 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | ref | rs joints, each | Metal1 | 0.30 | 0.132 | 0.360 | 36.7 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | ref | rs10 head, Via1 | Via1 | 1 | 0.132 | 0.400 | 33.0 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | ref | rs10 head, contacts | Cont | 6 | 0.132 | 1.800 | 7.3 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | tlo | rl joints, each | Metal1 | 0.30 | 0.134 | 0.360 | 37.3 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | tlo | rl18 head, Via1 | Via1 | 1 | 0.134 | 0.400 | 33.6 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | tlo | rl18 head, contacts | Cont | 6 | 0.134 | 1.800 | 7.5 | ff, -20 C, 1.32 V, LO 0.3 V |
| core | load | out_p | r1 lower head, via array | Via1 | 5 | 1.271 | 2.000 | 63.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_p | r1 lower head, via array | Via2 | 5 | 1.271 | 2.000 | 63.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_p | r1 lower head | Metal1 | 1.96 | 1.271 | 1.960 | 64.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | riser, load to t_p row | Metal3 | 0.85 | 1.271 | 1.700 | 74.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | riser, t_p row to t_n row | Metal3 | 0.45 | 0.636 | 0.900 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | t_p row drain bar, via array | Via2 | 3 | 0.635 | 1.200 | 52.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_p | t_n row drain bar, via array | Via2 | 3 | 0.636 | 1.200 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_n | r2 lower head, via array | Via1 | 5 | 1.271 | 2.000 | 63.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_n | r2 lower head, via array | Via2 | 5 | 1.271 | 2.000 | 63.5 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | load | out_n | r2 lower head | Metal1 | 1.96 | 1.271 | 1.960 | 64.8 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | riser, load to t_p row | Metal3 | 0.85 | 1.271 | 1.700 | 74.7 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | riser, t_p row to t_n row | Metal3 | 0.45 | 0.635 | 0.900 | 70.6 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | t_p row drain bar, via array | Via2 | 3 | 0.636 | 1.200 | 53.0 | ff, -20 C, 1.32 V, LO 0.424 V |
| core | quad | out_n | t_n row drain bar, via array | Via2 | 3 | 0.635 | 1.200 | 52.9 | ff, -20 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -21.12 to -14.08 | Metal2 | 0.20 | 0.429 | 0.600 | 71.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -14.08 to -12.32 | Metal2 | 0.40 | 0.552 | 0.800 | 69.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -12.32 to -10.56 | Metal2 | 0.50 | 0.674 | 1.000 | 67.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -10.56 to -8.80 | Metal2 | 0.55 | 0.797 | 1.100 | 72.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -8.80 to -7.04 | Metal2 | 0.65 | 0.920 | 1.300 | 70.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -7.04 to -5.28 | Metal2 | 0.75 | 1.042 | 1.500 | 69.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -5.28 to -3.52 | Metal2 | 0.80 | 1.165 | 1.600 | 72.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -3.52 to -1.76 | Metal2 | 0.90 | 1.287 | 1.800 | 71.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x -1.76 to 1.76 | Metal2 | 1.00 | 1.410 | 2.000 | 70.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x 1.76 to 3.52 | Metal2 | 0.90 | 1.287 | 1.800 | 71.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x 3.52 to 5.28 | Metal2 | 0.80 | 1.165 | 1.600 | 72.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x 5.28 to 7.04 | Metal2 | 0.75 | 1.042 | 1.500 | 69.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x 7.04 to 8.80 | Metal2 | 0.65 | 0.920 | 1.300 | 70.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x 8.80 to 10.56 | Metal2 | 0.55 | 0.797 | 1.100 | 72.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x 10.56 to 12.32 | Metal2 | 0.50 | 0.674 | 1.000 | 67.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x 12.32 to 14.08 | Metal2 | 0.40 | 0.552 | 0.800 | 69.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source bar, x 14.08 to 21.12 | Metal2 | 0.20 | 0.429 | 0.600 | 71.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source strips, worst of 25 | Metal1 | 0.16 | 0.123 | 0.360 | 34.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source strips, worst of 25, contacts | Cont | 14 | 0.123 | 4.200 | 2.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | vss | source strips, worst of 25, Via1 | Via1 | 1 | 0.123 | 0.400 | 30.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar, x -20.24 to -7.92 | Metal2 | 0.20 | 0.368 | 0.600 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar, x -7.92 to -6.16 | Metal2 | 0.35 | 0.490 | 0.700 | 70.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar, x -6.16 to -1.20 | Metal2 | 0.45 | 0.613 | 0.900 | 68.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar, x -1.20 to -0.88 | Metal2 | 0.60 | 0.858 | 1.200 | 71.5 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar, x -0.88 to 0.88 | Metal2 | 0.50 | 0.736 | 1.000 | 73.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar, x 0.88 to 6.16 | Metal2 | 0.45 | 0.613 | 0.900 | 68.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar, x 6.16 to 7.92 | Metal2 | 0.35 | 0.490 | 0.700 | 70.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar, x 7.92 to 20.24 | Metal2 | 0.20 | 0.368 | 0.600 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain strips, worst of 12 | Metal1 | 0.16 | 0.123 | 0.360 | 34.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain strips, worst of 12, contacts | Cont | 14 | 0.123 | 4.200 | 2.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain strips, worst of 12, Via1 | Via1 | 1 | 0.123 | 0.400 | 30.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain bar, x -18.48 to -9.68 | Metal2 | 0.20 | 0.368 | 0.600 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain bar, x -9.68 to -4.40 | Metal2 | 0.35 | 0.490 | 0.700 | 70.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain bar, x -4.40 to -2.64 | Metal2 | 0.45 | 0.613 | 0.900 | 68.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain bar, x -2.64 to 2.64 | Metal2 | 0.50 | 0.736 | 1.000 | 73.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain bar, x 2.64 to 4.40 | Metal2 | 0.45 | 0.613 | 0.900 | 68.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain bar, x 4.40 to 9.68 | Metal2 | 0.35 | 0.490 | 0.700 | 70.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain bar, x 9.68 to 18.48 | Metal2 | 0.20 | 0.368 | 0.600 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain strips, worst of 12 | Metal1 | 0.16 | 0.123 | 0.360 | 34.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain strips, worst of 12, contacts | Cont | 14 | 0.123 | 4.200 | 2.9 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain strips, worst of 12, Via1 | Via1 | 1 | 0.123 | 0.400 | 30.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source bar, x -7.65 to -3.57 | Metal2 | 0.20 | 0.368 | 0.600 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source bar, x -3.57 to -1.20 | Metal2 | 0.40 | 0.552 | 0.800 | 69.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source bar, x -1.20 to -0.51 | Metal2 | 0.65 | 0.920 | 1.300 | 70.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source bar, x -0.51 to 0.51 | Metal2 | 0.50 | 0.736 | 1.000 | 73.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source bar, x 0.51 to 3.57 | Metal2 | 0.40 | 0.552 | 0.800 | 69.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source bar, x 3.57 to 7.65 | Metal2 | 0.20 | 0.368 | 0.600 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source strips, worst of 8 | Metal1 | 0.16 | 0.184 | 0.360 | 51.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source strips, worst of 8, contacts | Cont | 7 | 0.184 | 2.100 | 8.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source strips, worst of 8, Via1 | Via1 | 1 | 0.184 | 0.400 | 46.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source bar, x -6.63 to -2.55 | Metal2 | 0.20 | 0.368 | 0.600 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source bar, x -2.55 to -1.53 | Metal2 | 0.40 | 0.552 | 0.800 | 69.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source bar, x -1.53 to 1.53 | Metal2 | 0.50 | 0.736 | 1.000 | 73.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source bar, x 1.53 to 2.55 | Metal2 | 0.40 | 0.552 | 0.800 | 69.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source bar, x 2.55 to 6.63 | Metal2 | 0.20 | 0.368 | 0.600 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source strips, worst of 8 | Metal1 | 0.16 | 0.184 | 0.360 | 51.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source strips, worst of 8, contacts | Cont | 7 | 0.184 | 2.100 | 8.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source strips, worst of 8, Via1 | Via1 | 1 | 0.184 | 0.400 | 46.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | source bar riser, via array | Via2 | 6 | 1.472 | 2.400 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_p | trunk, follower to tail | Metal3 | 1.00 | 1.472 | 2.000 | 73.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_p | drain bar riser, via array | Via2 | 6 | 1.471 | 2.400 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | source bar riser, via array | Via2 | 6 | 1.472 | 2.400 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | if_n | trunk, follower to tail | Metal3 | 1.00 | 1.472 | 2.000 | 73.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | tail | if_n | drain bar riser, via array | Via2 | 6 | 1.471 | 2.400 | 61.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x -8.16 to -6.12 | Metal2 | 0.20 | 0.276 | 0.600 | 46.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x -6.12 to -5.10 | Metal2 | 0.35 | 0.460 | 0.700 | 65.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x -5.10 to -4.08 | Metal2 | 0.45 | 0.644 | 0.900 | 71.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x -4.08 to -3.06 | Metal2 | 0.60 | 0.828 | 1.200 | 69.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x -3.06 to -2.04 | Metal2 | 0.70 | 1.012 | 1.400 | 72.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x -2.04 to -1.02 | Metal2 | 0.85 | 1.196 | 1.700 | 70.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x -1.02 to 1.02 | Metal2 | 0.95 | 1.380 | 1.900 | 72.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x 1.02 to 2.04 | Metal2 | 0.85 | 1.196 | 1.700 | 70.4 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x 2.04 to 3.06 | Metal2 | 0.70 | 1.012 | 1.400 | 72.3 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x 3.06 to 4.08 | Metal2 | 0.60 | 0.828 | 1.200 | 69.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x 4.08 to 5.10 | Metal2 | 0.45 | 0.644 | 0.900 | 71.6 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x 5.10 to 6.12 | Metal2 | 0.35 | 0.460 | 0.700 | 65.7 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain bar, x 6.12 to 8.16 | Metal2 | 0.20 | 0.276 | 0.600 | 46.0 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain strips, worst of 17 | Metal1 | 0.16 | 0.184 | 0.360 | 51.1 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain strips, worst of 17, contacts | Cont | 7 | 0.184 | 2.100 | 8.8 | ff, 85 C, 1.32 V, LO 0.424 V |
| ifbuf | follower | vdd | drain strips, worst of 17, Via1 | Via1 | 1 | 0.184 | 0.400 | 46.0 | ff, 85 C, 1.32 V, LO 0.424 V |
