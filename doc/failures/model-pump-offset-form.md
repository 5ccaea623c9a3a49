# model: static offset put on the wrong pump

## 1. Failure

With PFD and pump figures taken with the divider's output stage, the model of the settling run at
tt held the right static error (-0.5 ps against +0.8 ps) but settled far too slowly, 5.4 ps off
lock after 27 cycles where the run had crossed zero. settle_error_pct read 22.7% (offline, on the
settle.txt of run build/model/tt).

## 2. Cause

The slopes were 704 uA for UP and 556 uA for DN, while the net charge at equal inputs was nearly
zero. The model first explained the static error as a PFD delay plus the difference of the two
currents over the minimum pulse, which needed a delay of 53 ps. Every error between 0 and 53 ps
then ran on the DN slope, the wrong side.

## 3. Fix

The net charge at equal inputs is kept as its own figure, the net current while both pumps run
(icp_both), and the PFD delay is the skew read at the inputs. Each side of lock then runs on its
own slope. The same run then gave 10.1%.
