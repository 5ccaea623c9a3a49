# fcount: second bit read at 0.73 V at the slow corner

## 1. Failure

The fcount testbench at the slow corner counted every burst correctly but failed its level check. At 1.5 GHz six reads and at 1.25 GHz three reads found a high bit between 0.73 and 0.89 V, and q1 stayed at 0.73 V for the 100 ns that the count was held.

## 2. Cause

A bit raises q through ME while its clock, the q of the bit below, is low. q0 is low for only one clk period (0.67 ns at 1.5 GHz), and ME1 was the weak 0.6 µm by 0.5 µm device of the upper bits. At the slow corner q1 had not reached the rail when q0 rose and turned ME1 off, so it kept the level it had reached.

## 3. Fix

ME1 and ME2 are 0.5 µm by 0.13 µm like ME0, with MF1 and MF2 at 1.5 µm to beat them. q1 then holds 1.09 V for 100 ns at the slow corner. Bits 3 and 4, whose clocks stay low for four clk periods or more, keep the weak devices.
