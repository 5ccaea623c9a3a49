* ------------------------------------------------------------------------------
* controls.inc    Static control levels of the core
* ------------------------------------------------------------------------------
* Expects .param band, mode; everything else sits at its reset value. Each
* level follows vdd, as the logic's register outputs do during the supply ramp.

.param trim   = 16
.param offi   = 128
.param offq   = 128
.param pcode  = 1

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* band and its complement
eb0   b0   0 vdd 0 {bit(band, 0)}
eb1   b1   0 vdd 0 {bit(band, 1)}
eb2   b2   0 vdd 0 {bit(band, 2)}
eb3   b3   0 vdd 0 {bit(band, 3)}
eb4   b4   0 vdd 0 {bit(band, 4)}
eb0n  b0n  0 vdd 0 {1 - bit(band, 0)}
eb1n  b1n  0 vdd 0 {1 - bit(band, 1)}
eb2n  b2n  0 vdd 0 {1 - bit(band, 2)}
eb3n  b3n  0 vdd 0 {1 - bit(band, 3)}
eb4n  b4n  0 vdd 0 {1 - bit(band, 4)}

* trim and offsets
et0   t0   0 vdd 0 {bit(trim, 0)}
et1   t1   0 vdd 0 {bit(trim, 1)}
et2   t2   0 vdd 0 {bit(trim, 2)}
et3   t3   0 vdd 0 {bit(trim, 3)}
et4   t4   0 vdd 0 {bit(trim, 4)}
eoi0  oi0  0 vdd 0 {bit(offi, 0)}
eoi1  oi1  0 vdd 0 {bit(offi, 1)}
eoi2  oi2  0 vdd 0 {bit(offi, 2)}
eoi3  oi3  0 vdd 0 {bit(offi, 3)}
eoi4  oi4  0 vdd 0 {bit(offi, 4)}
eoi5  oi5  0 vdd 0 {bit(offi, 5)}
eoi6  oi6  0 vdd 0 {bit(offi, 6)}
eoi7  oi7  0 vdd 0 {bit(offi, 7)}
eoq0  oq0  0 vdd 0 {bit(offq, 0)}
eoq1  oq1  0 vdd 0 {bit(offq, 1)}
eoq2  oq2  0 vdd 0 {bit(offq, 2)}
eoq3  oq3  0 vdd 0 {bit(offq, 3)}
eoq4  oq4  0 vdd 0 {bit(offq, 4)}
eoq5  oq5  0 vdd 0 {bit(offq, 5)}
eoq6  oq6  0 vdd 0 {bit(offq, 6)}
eoq7  oq7  0 vdd 0 {bit(offq, 7)}

* mode, holds, divider ratio
emode   mode     0 vdd 0 {mode}
emodeb  mode_b   0 vdd 0 {1 - mode}
ehi     hold_i   0 vdd 0 0
ehib    hold_i_b 0 vdd 0 1
ehq     hold_q   0 vdd 0 0
ehqb    hold_q_b 0 vdd 0 1
ep0     p0       0 vdd 0 {bit(pcode, 0)}
ep1     p1       0 vdd 0 {bit(pcode, 1)}

* counter stopped and cleared, comparator idle
efcen   fc_en    0 vdd 0 0
efcclr  fc_clr   0 vdd 0 1
edsw    dc_swap  0 vdd 0 0
edclk   dc_clk   0 vdd 0 0

* half supply for edge measurements
vhalf  vhalf 0 {vdd/2}
