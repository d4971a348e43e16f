* Series L into a shunt 50 ohm at OUT. With the 50 ohm source the corner is
* 100 ohm / (2 pi L) = 0.80 GHz, so the gain falls towards the high band edge.
Lseries PORT OUT 2e-8
Rshunt OUT 0 50
