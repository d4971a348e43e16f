* Voltage limits of the sg13_lv_nmos models, laid out as on the kit's card sg13g2_moslv_parm.lib,
* with a pmos model whose lower limits the compression bench must not read.

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0                        dta           =  0.0
+ cfrw          =  '2e-16 / ng'
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ level         =  103.60                      tr            =  27.0                        dta           =  0.0
+ cfrw          =  '2e-16 / ng'
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      tr            =  27.0                        dta           =  0.0
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.2 VGD_MAX = 1.2 VGB_MAX = 1.2
+ VDS_MAX = 1.2 VDB_MAX = 1.2 VSB_MAX = 1.2
