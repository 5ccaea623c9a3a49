# cp: DN current short at low vtune

## 1. Failure

A design review of the built loop found the pump's DN current 8.7% short of UP at a vtune of
0.198 V at tt (594 against 542 uA), the least vtune that the model bench reaches after
calibrating at -40 C and swinging to 125 C, and 19% short at 0.15 V. The dummy buffer's tail
stood at 47 mV there, so the buffer was off. The model held both currents constant down to
0.1 V.

A DC sweep of the output with one side steered to it (cp block bench's bias stand-in, schematic)
gave the following mismatch, (UP - DN) over their mean, for the cascoded pump.

| out    | tt     | slow   | fast   | tt at -40 C |
|--------|--------|--------|--------|-------------|
| 0.15 V | 21.1 % | 30.4 % | 16.4 % | 13.0 %      |
| 0.20 V | 8.8 %  | 15.5 % | 6.5 %  | 4.8 %       |
| 0.25 V | 3.3 %  | 7.2 %  | 3.1 %  | 2.0 %       |
| 0.30 V | 1.1 %  | 2.9 %  | 1.4 %  | 0.7 %       |

## 2. Cause

The sink's cascode gate sat 0.2 V above the mirror gate, which held the sink's drain (xs) at
about 0.21 V. At 0.20 V of output the DN switch left 0.170 V at xd and the sink 0.134 V at xs,
so the cascode had 36 mV across it and both devices were in triode. The dummy buffer had an NMOS
input pair whose tail needs about 0.3 V of input, so below that the dummy no longer followed out.

## 3. Attempts

Each attempt below was run as the same DC sweep at tt (and at slow where it came near).

| Attempt                                                              | Mismatch at 0.15 V | Mismatch at 0.20 V |
|----------------------------------------------------------------------|--------------------|--------------------|
| cascode gate 0.1 V above the mirror, cascodes l 0.5 um and twice as wide, DN switches 32 um | 11.7 %  | 3.4 % |
| no cascode (sink and its diode alone)                                | 16.4 %             | 8.2 %, and -4.1 % at 0.65 V |
| replica held at out by an amplifier, 60 uA tail, pair w 40 um, pull mirror 1:1 | 8.9 %    | 2.1 %              |
| pair w 160 um, pull mirror 1:2                                       | 5.3 %              | 0.8 %              |
| pull mirror 1:4                                                      | 3.2 % (slow 6.4 %) | 0.3 % (slow 1.0 %) |
| DN switches and their replica twice as wide (adopted)                | 2.0 % (slow 4.5 %) | 0.2 % (slow 0.7 %) |

No cascoded sink reaches 0.15 V, because the sink, the cascode and the switch each need their
own drain voltage.

## 4. Fix

The sink has no cascode, and the current match is set by feedback instead of by the sink's
output resistance. A replica of one unit (MRS, MUPR, MDNR, MSR) carries the source's current
through always-on switches into one sink unit. An amplifier with a PMOS pair in weak inversion
(MB1, MB2) compares the replica node r with out and pulls current out of the sink diode's node nb
through a 1:4 mirror (MB3, MB4), so every sink unit carries what a source unit delivers at the
output's own voltage. CR (9.6 pF) is the loop's dominant pole. The amplifier sees out through
RF and CF (about 0.1 us), so that the pulse ripple of out does not reach the sink. MR2 delivers
220 uA, the sink unit's 100 uA plus the mean pull.

The dummy buffer has a PMOS input pair (MA1, MA2) on a tail from iref_cp and an NMOS mirror
load, so that it follows out from 0.15 V. Its error with both sides steered to the dummy is
within 9 mV from 0.15 to 0.65 V at tt and fast, and 14.6 mV at 0.15 V at slow (DC sweep). The
cell holds 24 MOSFETs against 17.

A first version had no dummy buffer, because with both sides steered to it the dummy settles
where the source and sink currents are equal, which the replica places at out. Its static
figures were as good, but after every one-sided pulse the dummy took about 6 ns to return (its
own output resistance with CD), so the switch nodes shared charge with out at the next pulse. The
model bench's phase runs, run by hand at tt on the same netlists, read 628 and 537 uA of UP and
DN gain against 750 and 650 uA with the buffer (751 and 641 uA for the pump of run C). The
loopgain bench at slow gave a bandwidth of 1.78 to 1.91 MHz against 2.31 to 2.47 MHz in run C.
The buffer was put back to keep the loop's gain. With it the loopgain bench gives 2.206 to
2.395 MHz at tt, 2.219 to 2.378 MHz at slow and 2.144 to 2.168 MHz at fast (model, runs of that
bench alone).

The pump bench now prints the static UP and DN currents with the pump's own bias cell over the
vtune range that the loop can reach at each corner, with margin, and the worst mismatch as
match_worst_pct (row pump_match, at most 3%). The model bench takes the same sweep from 0.1 to
0.8 V and scales the pump's gains by it. The following table gives the pump bench for the
redrawn pump (`signoff sim signoff/pll.toml pump`, schematic).

| Corner | Range          | Worst mismatch   | Reference spur | Release step |
|--------|----------------|------------------|----------------|--------------|
| tt     | 0.15 to 0.65 V | 2.04 % at 0.15 V | -77.6 dBc      | 0.52 mV      |
| slow   | 0.20 to 0.60 V | 1.30 % at 0.20 V | -72.0 dBc      | 1.21 mV      |
| fast   | 0.15 to 0.60 V | 0.67 % at 0.15 V | -70.2 dBc      | 2.96 mV      |

Below the range the mismatch grows quickly (about 13% at 0.10 V at tt in the DC sweep), because
the sink unit of the replica then runs in triode with little gain in the loop.
