# Transconductor sizing from the gm/id sweep

Run: `make gmid` (benches/gmid.sp at tt 27 C and ss 85 C, 10 um of sg13_lv_nmos in 5 um fingers, L = 0.13 um, VDS = 0.3 V). Plot: doc/gmid.png.

| Figure | tt, 27 C | ss, 85 C |
|---|---|---|
| Density at gm/id = 8.5 | 35.2 uA/um | 28.9 uA/um |
| Width for 3 mA at that density | 85 um | 104 um |
| gm/id at 50 uA/um (the plan's density) | 7.3 | 6.6 |
| Bleed pmos (L = 0.2 um, VSD 0.9 V) gm/id at 31 uA/um | 4.8 | 4.4 |

The plan's 50 uA/um gives gm/id of only 7.3 on this kit, not 8.5, so M1 and M2 were widened to 90 um (18 fingers of 5 um). In the circuit M1 then carries 3.4 mA at typ with gm = 27 mS (operating point of the conversion bench), because its drain sits at 0.4 to 0.5 V while the iref replica sees its own VGS. Cgs plus Cgd of the 90 um device is about 0.12 pF at 5.4 GHz, which leaves room for Cex within Ct.
