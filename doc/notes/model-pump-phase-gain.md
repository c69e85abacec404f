# Loop model: the pump's gain taken as its DC current

**Seen.** The model took Icp as the mean of the pump's DC up and down
currents, 140.4 µA at tt. The loop bench's run 0 in the clean-clone CI
run of 519c35b read a charge slope of about 121.6 µA from its ±200 ps
trials, 84 to 89 % of the DC current at the three corners (the design
review, R-26).

**Cause.** The pump's pulses are 0.2 to 0.6 ns long, and the charge they
deliver depends on what holds the pump's output. Charge per unit phase
from the pump deck (PFD driving the pump, fb moved ±200 ps, the sixth
cycle counted), tt 27 °C, pump code 6, vctrl 0.864 V, schematic,
hand-run decks built from the model bench's pump deck:

| pump output | ±200 ps (µA) | ±100 ps (µA) |
|---|---|---|
| held by a source | 148.4 | 152.1 |
| on the filter, C1 held, C2 alone | 131.0 | 134.5 |
| on the filter, C1 held, C2 and the VCO's 1.13 pF | 138.0 | 141.6 |

With the output held the slope exceeds the DC current, with C2 alone
(as run 0 has it) it falls 7 % below, and with the VCO's own load on
vctrl it comes within 2 % of it. The further 7 % between the second row
and run 0 was not traced; run 0 drives the PFD through the reference
path and the TSPC stages, where this deck uses inverters.

**Fix.** The pump deck measures the charge per unit phase with the pump
on the filter, C1 held at the lock vctrl and the VCO's measured C(vctrl)
on vctrl as a capacitor, fb 200 ps late and early, over the sixth cycle.
The model bench takes it as Icp (and scales the up and down currents of
the lock transient by its ratio to the DC current); the loop bench's
model parameters take the same deck's figure. Run 0's slope is left as
it is: its deck has no VCO load on vctrl.

The figure still depends on how long the offset is held. In the model
bench at tt 27 °C (`signoff sim signoff/olas.toml model --corner tt`,
schematic) the sixth cycle gave 135.7 µA at 6fb9189 and the third 128.7
µA at 791e30c, and in the hand-run deck the charge a cycle still grew by
about 2 % a cycle at the fifth. In the loop an offset lasts tens of
cycles, so the sixth cycle is kept, at 85 CPU-s more than the deck before
it; where the charge settles was not found.
