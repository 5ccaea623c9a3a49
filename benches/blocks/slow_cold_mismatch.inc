* slow_cold_mismatch.inc    Slow models at -40 C with passive mismatch
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.param vdd=1.14 vcc=1.425
.temp -40
