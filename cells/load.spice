* rppd loads, with the servo's reference string and the lo bias string
.subckt load vdd vss out_p out_n ref tlo
* one 350 ohm unit strip a side
xr1 vdd out_p vss rppd w=2u l=2.43u
xr2 vdd out_n vss rppd w=2u l=2.43u

* reference drop: ten unit strips at 1/10 of the load current, 0.35 V
* the strings hang from the loads' vdd, so a drop on the shared supply moves both alike
xrs1 vdd rs1 vss rppd w=2u l=2.43u
xrs2 rs1 rs2 vss rppd w=2u l=2.43u
xrs3 rs2 rs3 vss rppd w=2u l=2.43u
xrs4 rs3 rs4 vss rppd w=2u l=2.43u
xrs5 rs4 rs5 vss rppd w=2u l=2.43u
xrs6 rs5 rs6 vss rppd w=2u l=2.43u
xrs7 rs6 rs7 vss rppd w=2u l=2.43u
xrs8 rs7 rs8 vss rppd w=2u l=2.43u
xrs9 rs8 rs9 vss rppd w=2u l=2.43u
xrs10 rs9 ref vss rppd w=2u l=2.43u

* lo bias: ten strips for the load drop and eight for the switch vds at balance
xrl1 vdd rl1 vss rppd w=2u l=2.43u
xrl2 rl1 rl2 vss rppd w=2u l=2.43u
xrl3 rl2 rl3 vss rppd w=2u l=2.43u
xrl4 rl3 rl4 vss rppd w=2u l=2.43u
xrl5 rl4 rl5 vss rppd w=2u l=2.43u
xrl6 rl5 rl6 vss rppd w=2u l=2.43u
xrl7 rl6 rl7 vss rppd w=2u l=2.43u
xrl8 rl7 rl8 vss rppd w=2u l=2.43u
xrl9 rl8 rl9 vss rppd w=2u l=2.43u
xrl10 rl9 rl10 vss rppd w=2u l=2.43u
xrl11 rl10 rl11 vss rppd w=2u l=2.43u
xrl12 rl11 rl12 vss rppd w=2u l=2.43u
xrl13 rl12 rl13 vss rppd w=2u l=2.43u
xrl14 rl13 rl14 vss rppd w=2u l=2.43u
xrl15 rl14 rl15 vss rppd w=2u l=2.43u
xrl16 rl15 rl16 vss rppd w=2u l=2.43u
xrl17 rl16 rl17 vss rppd w=2u l=2.43u
xrl18 rl17 tlo vss rppd w=2u l=2.43u
.ends load
