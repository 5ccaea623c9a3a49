# fcount: wrong count at the slow corner

## 1. Failure

With TG masters but NMOS-only slave passes, the fcount testbench passed at tt (125 and 150) and failed at slow (ss, 125 C, vdd 1.14 V). It read 75 at 1.25 GHz and 6 at 1.5 GHz.

## 2. Cause

At the slow corner the NMOS slave pass brought the first slave node only to about 0.55 V within the half period. The slave inverter did not switch in time, and the master then copied a mid-level node. Lowering the inverter trip point made the count worse (5 and 1).

## 3. Fix

The slave passes were made transmission gates as well. The testbench now reads 125 and 150 at slow, tt and fast.
