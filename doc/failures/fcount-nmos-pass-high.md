# fcount: NMOS pass cannot write a high

## 1. Failure

The first compact toggle stages wrote both latches through single NMOS passes. In the fcount testbench at tt the counter read 0 after 100 ns. The first slave node stopped near 0.5 V on every write of a high, and the master inverter output sat near 0.45 V, between the rails.

## 2. Cause

An NMOS pass stops one threshold (with body effect) below its gate, which is about 0.55 to 0.65 V at a 1.2 V supply. Two NMOS in series for the clock gate lost more. The slave keeper NMOS then held the node down, and the inverters behind the pass saw a level close to their trip point.

## 3. Fix

Every master and slave pass is a transmission gate. The complement of each stage clock is taken from the bit below (and from an inverter on `gated` in the first stage), so a gate costs one more device per pass. The slave keeper NMOS has its source on the stage clock, so it lets go while the slave is written and holds the node while the slave is closed.
