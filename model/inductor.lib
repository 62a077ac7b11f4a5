* lumped gate and source inductors for thetamix, outside the drawn blocks: series l and r, q fixed at one
* frequency. the kit has no inductor model, so signoff takes this file in [spice] include
.subckt inductor a b ind=1n q=10 freq=5.4e9
l1 a mid {ind}
r1 mid b {2*3.14159265*freq*ind/q}
.ends inductor
