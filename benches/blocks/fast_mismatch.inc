* fast_mismatch.inc    Fast corner with passive mismatch
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.param vdd=1.26 vcc=1.575
.temp -40
