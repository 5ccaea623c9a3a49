* ------------------------------------------------------------------------------
* coil.sp    Centre-tapped tank coil, pi model
* ------------------------------------------------------------------------------

.subckt coil lp ln ct vss params: q=10
.param ldiff  = 0.8e-9
.param kcoil  = 0.5
.param fq     = 5e9
.param lhalf  = {ldiff/(2*(1+kcoil))}
.param rhalf  = {6.2831853*fq*ldiff/(2*q)}
.param cend   = 30f
.param ctap   = 10f

* series branch
* The loss is a fixed resistance set for q at 5 GHz, so Q follows frequency
* (about 9 at 4.5 GHz and 11 at 5.5 GHz with q = 10).
L1 lp a1 {lhalf}
R1 a1 ct {rhalf}
L2 ct a2 {lhalf}
R2 a2 ln {rhalf}
K1 L1 L2 {kcoil}

* substrate
C1 lp vss {cend}
C2 ln vss {cend}
C3 ct vss {ctap}
.ends coil
