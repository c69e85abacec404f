# bias: CML currents followed the constant-gm core

**Seen.** Design review R-7: the divider and output-buffer decks fed their
ibias pin from an ideal 50 µA, while the bias took icml and ibuf from the
constant-gm core, which runs 0.6× (ss −40 °C) to 1.9× (ff 125 °C) of
nominal. The buffer's tail fell to 0.40–0.49 mA at ss −40 °C, where its own
note saw the chain stop, and the divider took 4.5–5.8 mW at ff 125 °C.

**Cause.** A constant-gm current goes as 1/(µR²); the CML loads are
res_high_po, so the swing I·R went as 1/(µR) and the power with 1/(µR²).

**Fix.** icml and ibuf are mirrored from the V/R reference (2.5 units each of
the 20 µA unit), whose res_high_po_1p41 tracks the loads, so the swing I·R
follows vdd only. The constant-gm core still biases the bias block's own
amplifiers. Both decks now take their current from olas_bias.

**Result.** `signoff sim signoff/olas.toml bias --corner C --at temp=T`:
icml 43.0 µA (ss 125 °C) to 62.2 µA (ff −40 °C), 51.6 µA at tt, that is
0.83× to 1.21× of tt, against 0.6× to 1.9× before. The divider and buffer
results with it are in Olas blocks (Divider, Output buffer).
