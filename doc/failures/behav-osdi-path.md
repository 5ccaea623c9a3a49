# vco_va: compiled model not found by pre_osdi

## 1. Failure

`make block-behav_vco` stopped with `Library vco_va.osdi couldn't be loaded` and `Unable to find definition of model vco_va_model`, although build/osdi is on the sourcepath of the run folder.

## 2. Cause

`pre_osdi` does not search the sourcepath. A relative path is resolved from the folder of the deck, not from the run folder.

## 3. Fix

Block benches in benches/blocks load the model as `pre_osdi ../../build/osdi/vco_va.osdi`. A deck elsewhere must give the path relative to its own folder or an absolute path.
