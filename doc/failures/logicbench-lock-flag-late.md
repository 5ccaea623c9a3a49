# Logic bench: lock flag later than the phase criterion

## 1. Failure

The logic-bench case lock_flag_agrees failed in `signoff sim signoff/pll.toml logic` with the committed tt parameters (tests/cases/model_params_tt.json written by the model bench): the locked flag rose 2.56 us after the model's phase error entered the 203 ps clean window of the PFD's lock samples, against the case's bound of 512 plus 64 reference cycles (2.30 us), and 1.78 us after the phase settled within 10 ps. An earlier run of the same case, with an earlier parameter set, passed with the flag 1.0 us after the phase settled. Run alone (`benches/logic.py acquisition`), the same case passed with the flag 1.26 us after the phase settled.

## 2. Cause

The logic was traced in one cocotb run (model, tt parameters) with the detector's count, the synchronised dirty sample, the dirty_ref and dirty_fb pins, pfd_rst, the sequencer state and the model's phase error against time. The failing trajectory was reproduced by running one band search at the fast parameters (256 MHz, the last start of the band sweep) ahead of the cold start.

The detector worked to its description. pfd_rst fell 10.36 us after reset was released, no dirty sample reached the detector afterwards, and locked rose 256 logic clocks (2.05 us) later. The phase error had entered the clean window at 9.844 us, during the band search. The preset held vtune there, the pump was off and pfd_rst held the detector cleared, so the slow drift of the free-running oscillator through the window could not be counted. The case measured its 2.30 us bound from that entry and so charged the detector with 0.52 us in which it was held in reset. The bound itself is right (doc/logic.rst, section 6). The instant it was measured from was wrong.

The trace also showed why the figure depended on the cases run before. Harness.power_up wrote rst_n low and started the model in the same simulator step, before the write had reached the logic, so the model's first read of the controls took the previous case's band, preset and pfd_rst. The model reads its controls only while rst_n is high, so it kept them through the six reference cycles of reset. After the band sweep the oscillator therefore ran in the sweep's last band with the loop free for 24 ns, and the phase error at the end of the band search differed by about 0.28 ns from that of a fresh start. In a fresh simulator the first read found rst_n unknown and kept the reset values.

## 3. Fix

The case measures from the later of the last dirty sample and the fall of pfd_rst (`clean_since` in windoubler/cosim.py, with pytest cases in tests/test_cosim.py). It also centres the window on the PFD's own offset (pfd_offset_s), where the model's samples are centred. The bound of 512 plus 64 reference cycles is unchanged. On the reproduced failing trajectory the flag rose 2.05 us after pfd_rst fell, inside the bound.

Harness.power_up now waits one simulator step after asserting reset before the model starts, so each case starts from the reset values whatever ran before it. With both changes the case gives the same result alone and after the band sweep. In `signoff sim signoff/pll.toml logic` (model, tt parameters) it passed with the flag 2.05 us after the detector could first count a clean sample and 1.26 us after the phase settled, and every one of the 17 cases passed.
