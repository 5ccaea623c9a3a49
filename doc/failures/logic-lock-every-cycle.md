# Logic: lock detector judged every second reference cycle

## 1. Failure

The lock detector read only every second reference cycle. In an Icarus run of rtl/lock_detector.sv alone, with every second reference cycle dirty, locked rose 512 cycles after the detector started and stayed set when the dirty cycles fell on one parity. On the other parity it never rose. Its 256 clean samples spanned 512 reference cycles, where the Architecture, section 5 (Logic), asks for 256 clean reference cycles to set the flag and 4 dirty ones in 16 to clear it. A loop that slipped or rang in alternate cycles could therefore hold lock.

## 2. Cause

The OR of dirty_ref and dirty_fb passed through one two-flop synchroniser on the rising edge of clk_cfg, which is the reference divided by two. The PFD holds each lock sample for one reference cycle only, so the rising edge read the sample of every second cycle and the cycles in between were never seen. The datasheet described this behaviour, and the bound of the logic-bench case lock_flag_agrees (512 plus 64 reference cycles) was derived from it, so neither the description nor the bench flagged it.

## 3. Fix

A second two-flop synchroniser on the falling edge of clk_cfg reads the cycles that the rising edge skips, and the detector takes both samples at every rising edge, so its state stays on the rising edge of clk_cfg. It counts clean reference cycles in a row and sets locked after 256. In lock it keeps a 16-bit history of the cycles with a count of the dirty ones, judges each sample on the 16 cycles that end with it, and clears locked at 4. Two flip-flops delay the start after pfd_rst falls, so that the first pair judged holds the first two cycles after the release. The detector grew from 15 to 31 flip-flops.

The Icarus test of the detector alone in tests/test_cosim.py checks the flag edge by edge against the rule written in reference cycles: 256 clean cycles set it and 255 do not, every second cycle dirty is seen at both parities, 3 dirty cycles in 16 keep lock and 4 clear it at all 16 alignments, and six seeded patterns of 6000 cycles follow the rule at every change. The bound of lock_flag_agrees was derived again (doc/logic.rst, section 6) as 256 cycles, 5 of latency and alignment and 16 of margin, or 277 reference cycles.
