* Series C into a shunt 50 ohm at OUT. With the 50 ohm source the corner is
* 1 / (2 pi C 100 ohm) = 15.9 GHz, so the gain falls towards the low band edge.
Cseries PORT OUT 1e-13
Rshunt OUT 0 50
