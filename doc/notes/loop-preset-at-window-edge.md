# Loop bench: a preset at the vctrl window's edge does not lock

**Seen.** Sign-off run of 2026-12-21 (`make test` on a clean clone), loop
bench: at ss the preset was code 6 at vctrl 1.31 V and the bench stopped
with "the loop slipped a cycle" 230 ns after the loop closed; at ff it was
code 6 at 0.47 V and vctrl ran to 0.03 V (static offset −2.8 ns). tt (code 6
at 0.92 V) locked.

**Cause.** The preset took the first code whose lock point, extrapolated
linearly from two trial points at vmid ± 0.1 V, fell inside 0.4 V to
vdd − 0.4 V. At ss that left the loop at the window's top, where the 0.5 ns
step drives vctrl past the pump's and varactors' range; at ff the
extrapolation ran past the curve's flat low end (the vco bench's table at ff
−40 °C has code 6 at 4032 MHz even at 0.4 V), so code 6 could not reach
4.00 GHz at all.

**Fix.** The preset moves to the neighbouring code until the lock point is
within half a code step (0.12 V) of vmid and keeps the code nearest vmid, as
the band search lands (½ step + 1 count): ss code 4 at 0.81 V, ff code 8 at
0.92 V; both lock (`signoff sim signoff/olas.toml loop --corner ss|ff`: 1.29
and 0.01 ps). tt is unchanged.
