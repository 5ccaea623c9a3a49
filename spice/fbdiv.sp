* ------------------------------------------------------------------------------
* fbdiv.sp    Feedback divider, 5 GHz CML to 250 MHz
* ------------------------------------------------------------------------------
* Needs the div2, cml2cmos and div23 netlists and the kit standard cells.
* The balanced operating point, with every latch at mid-swing, does not converge at the corners.
* Decks set .ic on the div2 latch outputs (half_p, half_n, quarter_p, quarter_n and the mastp and
* mastn of each div2) and hold clock, clock1, modulus1 and fb at 0 V, with .options rshunt=1e9,
* as benches/blocks/fbdiv_count.sp does. Without the four CMOS nodes it fails at the slow corner.

.subckt fbdiv inp inn fb f1g25 p0 p1 vbt vcc vdd vss

* ---------------------------------------------------------------- CML prescaler
* 5 GHz to 2.5 GHz
xhalf    inp     inn     half_p    half_n    vbt vcc vss div2
* 2.5 GHz to 1.25 GHz
xquarter half_p  half_n  quarter_p quarter_n vbt vcc vss div2
* 1.25 GHz to CMOS
xconvert quarter_p quarter_n clock vbt vcc vdd vss cml2cmos

* ---------------------------------------------------------------- modular divider, 4 + 2 p1 + p0
* first cell, fb is its modulus output
xcell0   clock   modulus1 p0  clock1  fb        vdd vss div23
* last cell, modulus input tied high
xcell1   clock1  vdd      p1  clock2  modulus1  vdd vss div23

* ---------------------------------------------------------------- counter tap
* One inverter keeps the counter's wire and gate off the MMD clock. The counter counts
* every cycle whichever edge it takes.
xtap     f1g25   clock    vdd vss     sg13g2_inv_1

* ---------------------------------------------------------------- wire estimates
xwire1   half_p    vss cparasitic c=10f
xwire2   half_n    vss cparasitic c=10f
xwire3   quarter_p vss cparasitic c=10f
xwire4   quarter_n vss cparasitic c=10f
xwire5   clock     vss cparasitic c=8f
xwire6   clock1    vss cparasitic c=4f
xwire7   modulus1  vss cparasitic c=4f

.ends fbdiv
