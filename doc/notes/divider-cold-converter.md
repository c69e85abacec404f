# Divider: at ss and -40 C the converter starved and fb stopped

**Seen.** `signoff sim signoff/olas.toml divider --corner ss --at temp=-40`:
no fb edge in either run (div_ratio = -1). The CML divided correctly, but the
converter's amplifier output swung only 0.62-0.88 V and its output never
reached the rails.

**Cause.** The self-biased amplifier's mirror used pfet_01v8 at 0.15 um, whose
threshold at ss and -40 C leaves the diode node ~0.75 V; that node is also the
tail's gate, so the branch fell to ~60 uA and lost its gain.

**Fix.** Mirror devices pfet_01v8_lvt 6/0.35: the diode node rises, the branch
runs at ~0.3 mA at ss -40 C, and the converter output is rail-to-rail
(1.82 V peak-to-peak) at 4.0 and 4.6 GHz.

The self-biased amplifier was later removed for speed (note on the divider's
delay).
