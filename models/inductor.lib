* External inductor model of the lna24 benches and the Sitvane sizer
*
* Every inductor off the tile (Lg, Ls and the load inductor) is a series L and R
* with a fixed shunt capacitance across both. Its quality factor falls linearly with
* its value, Q(L) = inductor_q0 - inductor_k * L, and R = 2 pi f0 L / Q(L) is set at
* the design frequency f0 of the circuit, not at the frequency of the analysis.
* The sizer reads the three parameters below from this file. They are the values that
* the project states for its inductors until parts are chosen: Q is 40 for a small
* inductor and falls by 0.5 for each nH.

.param inductor_q0 = 40
.param inductor_k = 0.5e9
.param inductor_shunt = 50f

.subckt external_inductor a b l=1n f0=2.44g
* ngspice expressions know no pi, so 2 pi is written out
Lseries a mid {l}
Rseries mid b {6.283185307179586 * f0 * l / (inductor_q0 - inductor_k * l)}
Cshunt a b {inductor_shunt}
.ends external_inductor
