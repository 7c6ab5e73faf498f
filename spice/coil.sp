* tank inductor, 1.0 nH centre-tapped, pi model
* The kit has no inductor model, so the coil is a lumped model of the drawn
* spiral: ideal L with its metal loss as series R, and the oxide capacitance
* to substrate at each end. It stays outside the drawn blocks.
.subckt coil tank_p tank_n vdd vss
* halves of 0.5 nH, 2.51 ohm each for Q = 10 at 8 GHz
l1 tank_p n1 0.5n
r1 n1 vdd 2.51
l2 tank_n n2 0.5n
r2 n2 vdd 2.51
* oxide capacitance, 20 fF a side
c1 tank_p vss 20f
c2 tank_n vss 20f
.ends
