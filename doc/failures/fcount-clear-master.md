# fcount: clear left a bit set at the slow corner

## 1. Failure

At the slow corner the fcount testbench read 128 instead of 0 after the 2 ns clear pulse (bit 7 stayed set).

## 2. Cause

Stages 1 to 9 are cleared with their clock high. The clear NMOS pulled the master inverter output low, and the master node itself was set only through the master keeper, a 2 um long PMOS. The keeper did not flip the master node within the pulse, so the bit returned when `clr` fell.

## 3. Fix

Each stage from 1 up is cleared by a PMOS that pulls the master node high from `clear_n` (one shared inverter on `clr`). The master then drives the slave to 0 through its own inverter, and the testbench reads 0 after the clear at every corner.
