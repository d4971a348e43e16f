Matched 50 ohm T network with gain both ways between two 50 ohm ports, with S21 = S12 = a
* With a above 1 the attenuator's formulas give negative series and shunt resistors.
.param a = 1.005
Vport1 PORT1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 PORT2 0 dc 0 ac 0 portnum 2 z0 50
Rseries_in PORT1 MID {50 * (1 - a) / (1 + a)}
Rshunt MID 0 {100 * a / (1 - a * a)}
Rseries_out MID PORT2 {50 * (1 - a) / (1 + a)}
