* Matched 50 ohm T attenuator of power loss 2 from PORT to OUT, K = sqrt 2
* Series arms 50 (K - 1) / (K + 1), shunt arm 100 K / (K^2 - 1). The termination makes no noise.
Rseries_in PORT MID 8.578643762690485
Rshunt MID 0 141.42135623730951
Rseries_out MID OUT 8.578643762690485
Rterm OUT 0 50 noisy=0
