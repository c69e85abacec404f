# VCO bench: points chained in one transient read the varactors unsettled

**Seen.** `signoff sim signoff/olas.toml vco --corner tt --at temp=27` with
the three vctrl points of a code stepped in one transient: the drift runs,
each from its own operating point, gave 4042 and 4105 MHz at -40 and 125 C
against 3970 MHz for the chained vmid point at 27 C, and the even and odd
codes disagreed.

**Cause.** Each varactor gate is biased through 8 kOhm on about 0.8 pF, so a
vctrl step leaves the gate off its bias for about 30 ns, longer than a
point.

**Fix.** Every point has its own operating point (reset, the loop's state
carried in through `.ic` on vt from the point before) and a kick near the
final swing; the amplitude figures come from three runs long enough for the
loop (the 4.00 GHz code at vmid and both ends of the band).
