# Loop: first reference edge after a feedback edge

## Failure

The behavioural loop (Verilog-A oscillator, XSPICE divider, transistor PFD, pump and filter,
`benches/blocks/loop_va.sp`, tt) started with the reference 100 ps ahead of the second feedback
edge. The pump node fell from 0.62 V to 0.25 V in the first 5 ns, and the phase error peaked at
256 ps before a slow tail of 30 ps that took 1.1 us to settle.

## Cause

The first feedback edge set DN, and with the reference held low nothing reset it. DN stayed
asserted for almost a whole reference period, so about 0.8 pC was pumped out of the filter
before the loop started.

## Fix

The reference now starts 100 ps ahead of the first feedback edge, so no feedback edge reaches
the PFD before the first reference edge.

The settling run of `benches/loop.py` has since replaced `benches/blocks/loop_va.sp`; it starts from a
fitted lock voltage with the PFD held in reset until just before the first reference edge.
