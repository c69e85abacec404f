# Loop filter: C2 counted twice with the VCO's own load

**Seen.** First run of the model bench with the varactors' load on vctrl
measured (`signoff sim signoff/olas.toml model --corner tt --at temp=27`):
C(vctrl) was 0.92 pF at the 3.84 GHz lock point (code 8, 0.88 V) and
1.01 pF at 4.00 GHz (code 5, 0.77 V), so C2 in the loop was 2.44 and
2.54 pF against the 1.5 pF of the loop's design. The model gave 2.88 and
3.18 MHz of bandwidth and 1.14 and 1.09 dB of peaking there.

**Cause.** The filter cell carried the whole 1.5 pF of C2 as its own MIM
plate, and the varactors' channel charge on vctrl (S, D and B of the
pfet varactors) came on top (design review R-9). The extra C2 pulls the
filter pole from 11 MHz to about 7 MHz, which costs phase margin at every
corner.

**Fix.** The C2 plate is 15.9 x 15.9 um (0.5 pF), so that the plate, the
resistor's and wire's 35 fF and the VCO's 0.9 to 1.0 pF make the 1.5 pF
of the design. Same run after the change: C2 1.44 and 1.54 pF, bandwidth
2.74 and 3.04 MHz, peaking 1.03 and 0.97 dB.

C(vctrl) is taken from the charge that vctrl delivers to the oscillating
VCO for a 50 mV step, read 10 ns after the step. The charge still creeps
up by about 5 % over the next 15 ns (the varactor gates' 20 kOhm bias
resistors and the ladder), so the figure is a little low; 0.1 pF more C2
moves peaking by 0.01 dB and the bandwidth by 0.6 %. Over the nine points
C(vctrl) runs from 0.75 to 1.13 pF and C2 from 1.3 to 1.7 pF.
