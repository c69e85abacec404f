# bias: vmid 1.3 % low from the divider's enable switch

**Seen.** First version, bench `bias`, tt: the vmid tap (vmr) read 0.888 V, not
0.900 V, and vint_b read 1.082 V, not 1.10 V.

**Cause.** The three ratiometric dividers (vmid, the two vint levels) share one
header pfet for en. At w = 4 it dropped about 25 mV at their ≈53 µA, and every tap
scales with the voltage after the switch.

**Fix.** The header became w = 20, nf = 4 (about 0.1 kΩ, 5 mV). vmr now reads
0.897 V and vmid 0.900 V (the follower adds +3 mV). The vint bottom lengths
include the drop that is left, so vint_b = 1.100 V and vint_c = 0.800 V at tt.
