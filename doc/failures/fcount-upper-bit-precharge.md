# fcount: count changed while stopped at the slow corner

## 1. Failure

A trial that lengthened the eval pull-up of bits 1 to 4 (MC1 to MC4) from 0.3 µm to 0.6 µm, together with the weaker ME0 of `fcount-slow-first-bit.md`, read 25 at 1.5 GHz at the slow corner instead of 30. The read changed to 5 within the next 5 ns while the prescaler was stopped.

## 2. Cause

MC raises eval at the falling edge of the bit's clock, and the clock of an upper bit is the ratioed q of the bit below, which falls slowly at the slow corner. With the longer MC an upper bit still resolved after the count had stopped. The run with the longer MC alone was not made, so its share against ME0's is not known.

## 3. Fix

MC1 to MC4 are back at 0.6 µm by 0.3 µm, the same as MC0, and ME0 at 0.5 µm by 0.13 µm. The fcount testbench reads the same count 10 clock periods and 100 ns after each stop at every corner.
