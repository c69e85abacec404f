# bias: ready threshold too low with a short res_high_po tap

**Seen.** First version, bench `bias`, tt: the comparator tap ratio
(vtap/vmr, printed as tap_ratio) was 0.984. ready could then rise with iref
1.6 % short of its final value, close to the 2 % it promises.

**Cause.** The 1 % tap was a res_high_po_0p35 segment of l = 1 µm. At that length
its contact ends (≈0.28 kΩ a pair on this kit's high_po) are about as large as
its body, so it came out at ≈1.9 kΩ instead of 1.2 kΩ.

**Fix.** The tap is now a res_xhigh_po_0p69 segment of l = 0.5 µm, the same kind
as the divider. Its ends are ≈0 and its value is 3.15 kΩ/µm, so the bottom half
splits by length (37.5 + 0.5 against a 38 µm top). tap_ratio is 0.987 at every
corner run: tt, ss, ff, ss at −40 °C, ff at 125 °C.
