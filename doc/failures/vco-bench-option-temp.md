# vco bench: temperature set from the control block

## 1. Failure

The first drift runs set the temperature with `option temp` in the control block, one run at −40 °C and one at 125 °C in the same deck. At tt the band near 5.12 GHz then ran at 5.1198 GHz at 125 °C, while the same deck with `.temp 125` in its header ran at 5.1238 GHz. The drift from −40 to 125 °C came out at −25.8 MHz where the header gives −21.8 MHz.

## 2. Cause

The cause was not traced to a device. Parameters that the kit's model files compute when the netlist is read may not follow a later change of temperature, and the corner decks set their temperature in the header in any case.

## 3. Fix

Each drift run is its own deck, with a copy of the corner header whose `.temp` line is replaced by the run's temperature. All other corner settings stay as the header gives them.
