# Bringing up the transistor loop

The loop was first run with behavioural blocks (benches/behavioural.spice:
a phase-integrating VCO, an ideal ÷32, an ideal tri-state PFD and pump)
around the real filter, bias and output buffer, and the behavioural blocks
were then swapped for their transistor circuits one at a time, rerunning the
loop bench after each swap. Each row is one run of the loop bench at tt
(`OLAS_SWAP=... signoff sim signoff/olas.toml loop --corner tt`, each in a
copy of the project's working tree of 2026-12-21, 19:13 UTC), 0.5 ns reference step, 1.7 µs after the
step. lock_err_ps is the largest distance of the ref-to-fb edge offset from
its settled value over the last 20 reference cycles; the settled value is the
mean over those cycles.

| behavioural blocks | transistor blocks | lock_err_ps | static_offset_ps | settle_us | power_mw |
|---|---|---|---|---|---|
| VCO, divider, PFD, pump | (filter, bias, buffer) | 1.28 | −6.73 | 1.18 | (1.5 µs run, first cut of the bench) |
| VCO, divider, PFD | pump | 0.96 | +0.90 | 1.33 | 14.75 |
| VCO, divider | PFD, pump | 0.87 | −23.19 | 1.32 | 14.81 |
| VCO | divider, PFD, pump | 0.95 | −27.60 | 1.33 | 18.13 |
| none | every block | 0.97 | +1.64 | 1.06 | 25.26 |

The behavioural VCO locks code 6 at vctrl 0.50 V (its tuning law puts 4.00 GHz
there); the transistor VCO locks it near 0.92 V. With behavioural blocks the
power column counts only the transistor blocks in the run.

The first row ran an earlier form of the bench (1.5 µs after the step, the
preset taken from the whole deck, the power's sign inverted), so only its
lock figures are given. The static offset moved to −23 ps when the
transistor PFD joined the pump, and is +1.6 ps in the whole transistor loop.
The runs differ in where the loop locks: vctrl 0.50 V with the behavioural
VCO, 0.92 V with the transistor VCO. Whether the pump's balance against
vctrl explains the −23 ps was not measured: the offset over the whole vctrl
window is still to be run (design review DR-10: design ≤ 10 ps; item
cp_offset_vs_vctrl in signoff/pending).

The sign-off run of 2026-12-21 ran the loop bench at ss and ff with a preset
that took the first code whose lock point fell inside the vctrl window: code
6 at 1.31 V at ss (the loop slipped a cycle 230 ns after it closed) and code
6 at 0.47 V at ff (extrapolated past the code's reach: vctrl ran to the rail).
The preset now takes the code whose lock point lies nearest vmid, as the band
search would: code 4 at 0.81 V at ss and code 8 at 0.92 V at ff, where both
lock (ss lock_err 1.29 ps, ff 0.01 ps; `signoff sim signoff/olas.toml loop
--corner ss|ff`); tt keeps code 6 at 0.92 V and the same figures.

The swap option (OLAS_SWAP) has since left the loop bench: the behavioural
blocks stay in benches/behavioural.spice for the behavioural loop and for
run A, and the bench itself is described in the loop bench's own note
(Loop bench), whose runs replace the 1.7 µs run above.
