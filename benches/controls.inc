* controls.inc    Static control levels of the core
* ------------------------------------------------------------------------------
* Expects .param band, mode; everything else sits at its reset value.

.param trim   = 16
.param offi   = 32
.param offq   = 32
.param pcode  = 1

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* band, trim, offsets
vb0  b0  0 {vdd*bit(band, 0)}
vb1  b1  0 {vdd*bit(band, 1)}
vb2  b2  0 {vdd*bit(band, 2)}
vb3  b3  0 {vdd*bit(band, 3)}
vb4  b4  0 {vdd*bit(band, 4)}
vt0  t0  0 {vdd*bit(trim, 0)}
vt1  t1  0 {vdd*bit(trim, 1)}
vt2  t2  0 {vdd*bit(trim, 2)}
vt3  t3  0 {vdd*bit(trim, 3)}
vt4  t4  0 {vdd*bit(trim, 4)}
voi0 oi0 0 {vdd*bit(offi, 0)}
voi1 oi1 0 {vdd*bit(offi, 1)}
voi2 oi2 0 {vdd*bit(offi, 2)}
voi3 oi3 0 {vdd*bit(offi, 3)}
voi4 oi4 0 {vdd*bit(offi, 4)}
voi5 oi5 0 {vdd*bit(offi, 5)}
voq0 oq0 0 {vdd*bit(offq, 0)}
voq1 oq1 0 {vdd*bit(offq, 1)}
voq2 oq2 0 {vdd*bit(offq, 2)}
voq3 oq3 0 {vdd*bit(offq, 3)}
voq4 oq4 0 {vdd*bit(offq, 4)}
voq5 oq5 0 {vdd*bit(offq, 5)}

* mode, preset, divider ratio
vmode  mode   0 {vdd*mode}
vhi    hold_i 0 0
vhq    hold_q 0 0
vp0    p0     0 {vdd*bit(pcode, 0)}
vp1    p1     0 {vdd*bit(pcode, 1)}

* counter stopped and cleared, comparator idle
vfcen  fc_en    0 0
vfcclr fc_clr   0 {vdd}
vdsi   dc_sel_i 0 0
vdsq   dc_sel_q 0 0
vdsw   dc_swap  0 0
vdclk  dc_clk   0 0

* half supply for edge measurements
vhalf  vhalf 0 {vdd/2}
