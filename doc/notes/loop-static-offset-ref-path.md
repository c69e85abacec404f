# Loop: static offset of +32 ps at tt, +50 ps at ss, from unequal PFD input edges

**Seen.** Loop bench, run 0 (zero net charge a cycle, vctrl at the lock
point): +32.1 ps at tt (vctrl 0.94 V and 0.986 V alike) and +50.2 ps at ss,
against the design value of 10 ps (design review DR-10). Two copies of the
run-0 deck at tt, 0.986 V, took the causes apart:

| reference path | fb load | static offset |
|---|---|---|
| mux cell a22o_1 and 150 µm of met2 | route and 6 flip-flop clock pins | +32.1 ps |
| the bench's 56 ps edge straight to the pin | route and 6 flip-flop clock pins | −30.5 ps |
| the bench's 56 ps edge straight to the pin | none | +2.8 ps |

At the PFD's pins the reference rises in 369 ps (20 to 80 %) and fb in
131 ps (run B, tt).

**Cause.** The offset is the difference of the two edges' crossings at
vdd/2, but each flip-flop switches at its own trip point and its
clock-to-Q grows with the input's slope. The mux's a22o_1 (hvt pull-up)
driving the route and the PFD's clock pin gives a slow reference edge, which
delays up by about 60 ps; the fb load slows fb and delays dn by about 30 ps.
The pump's up-reset trim (note cp-charge-sharing) was set with fast, equal
edges, where it leaves +3 ps.

**Fix.** Not in the loop bench. Either the logic ends its mux with a clock
buffer of drive 4 or more at the PFD, or the PFD buffers both inputs with the
same kit cell next to its flip-flops, and the up-reset trim is redone in the
pump's bench with the R-10 paths. The lock rows are not affected: they
judge the distance from the settled offset, not the offset.
