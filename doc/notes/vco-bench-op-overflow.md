# VCO bench: an operating point aborted the run at ss -40 C

**Seen.** `signoff sim signoff/olas.toml vco --corner ss` at -40 C:
"Error: 1.08834e+271, 2 out of range for ^ in line b.xv.xrf.x0.brbody",
after gmin stepping had failed for several points.

**Cause.** The rail filter resistor was res_xhigh_po, whose model is a
voltage-dependent behavioural source; during gmin stepping its node went far
out of range and the power in its expression overflowed.

**Fix.** The filter resistor is res_high_po (100 kOhm, plain resistor
model). The same point then ran through.
