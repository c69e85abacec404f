# VCO: class-C vint of 0.8 V starved the tail current source

**Seen.** Development deck (ideal 100 uA, vint fed straight to L3's tap), tt,
code 8, vctrl 0.9 V: at vint 1.1 V the core drew 4.0 mA with the tail at
0.39 V; at vint 0.8 V (the bias's class-C level) the tail fell to 0.12 V,
the x40 nfet source went into triode, the current dropped to 3.1 mA and the
amplitude from 0.84 to 0.64 V.

**Cause.** The tail sits one core Vgs (~0.7 V at these densities for the
lvt devices, Vt ~0.5 V) below L3's tap. With a current source under the
tail (DR-2), the tap must stay at least Vgs + Vdsat (~0.9-1.0 V) above vss.

**Fix.** The vint driver in the vco level has a gain of 1.45 (36k/80k
feedback divider): the bias's ratiometric 1.10 V / 0.80 V become 1.60 V /
1.16 V at L3's tap. (A first gain of 1.375, 1.10 V at the tap, gave in the
`vco` bench at tt: tail 0.3-0.4 V with the source saturated, but core Vds
up to 1.81 V at 1.8 V; the tap was raised so the tail, which follows it,
takes more of the drain's peak.)
The bias keeps its levels; only the driver changed.
