# pfd: lock sample decided on the tail of its ramp

## 1. Failure

The first compact lock sample used an inverter from ref with a weak NMOS as its delay. Its slow falling output turned off an NMOS that cleared dirty_ref and turned on a PMOS stack, gated by up_n, that set it. In a tt run of the bench circuit a reference lead of 0.3 ns read dirty_ref at only 0.48 V, and a lead of 0.2 ns read clean.

## 2. Cause

Both devices hung on the same slow ramp, so the clear and the set overlapped for the whole swing between the two thresholds. The set only won once the clearing NMOS was off, which happened on the flat tail of the ramp about 450 ps after the edge. A PMOS gated by the ramp also pumped its internal node 0.4 V above vdd each time ref fell, and that charge leaked into the held flag.

## 3. Fix

The ramp now times the UP pulse itself. It starts when up_n falls and is discharged when up_n clears, so only a pulse that outlasts the ramp reaches the squaring inverter. The squared output sets the flag through one PMOS and ends the clear through nothing else, so the set and the clear never overlap on a ramp. The clear (ref and up_pre in series) runs from each edge until the reset pulse arrives.
