# fcount: first bit too slow at the slow corner

## 1. Failure

A trial of the five-bit prescaler with a narrower, longer output pull-up in the first bit (ME0 at 0.4 µm by 0.2 µm, chosen to cut its static current) counted 29 instead of 30 edges at 1.5 GHz at the slow corner (ss, 125 °C, vdd 1.14 V). It counted correctly at tt and fast and at 1.25 GHz.

## 2. Cause

ME0 raises q0 against MF0 in the clock-low phase of the first bit, which lasts only about 0.33 ns at 1.5 GHz. With the weaker device q0 rose too slowly, so toggle0 had not settled when the next gated pulse ended, and one toggle was lost.

## 3. Fix

ME0 is back at 0.5 µm by 0.13 µm. The fcount testbench then counts every burst correctly at 1.25 and 1.5 GHz at tt, slow and fast. The static current of the first bit stays as it was.
