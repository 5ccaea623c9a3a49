* fast_hot_low.inc    Fast models at 125 C and the low supplies
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.param vdd=1.14 vcc=1.425
.temp 125
