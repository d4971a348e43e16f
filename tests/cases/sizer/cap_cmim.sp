* Square cap_cmim plates sized for 50 fF, 150 fF and 2 pF, admittance at 2.44 GHz, typical
.lib cornerCAP.lib cap_typ
.temp 27
.include sides.inc

* Plates
Vsmall small 0 dc 0 ac 1
Xsmall small 0 cap_cmim w={side_small} l={side_small}
Vmiddle middle 0 dc 0 ac 1
Xmiddle middle 0 cap_cmim w={side_middle} l={side_middle}
Vlarge large 0 dc 0 ac 1
Xlarge large 0 cap_cmim w={side_large} l={side_large}

.control
set num_threads=1

ac lin 1 2.44e9 2.44e9
let small_admittance = -i(Vsmall)
let middle_admittance = -i(Vmiddle)
let large_admittance = -i(Vlarge)
write admittance.raw small_admittance middle_admittance large_admittance
.endc
.end
