* tt_mismatch.inc    Typical corner with passive mismatch
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2 vcc=1.5
.temp 27
