* rppd load resistors
.subckt load vdd vss out_p out_n
* one 350 ohm unit strip a side, the same strip as the reference string
xr1 vdd out_p vss rppd w=2u l=2.43u
xr2 vdd out_n vss rppd w=2u l=2.43u
.ends load
