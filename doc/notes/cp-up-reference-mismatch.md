# cp: up/dn mismatch from a one-unit up reference

**Seen.** Design review R-6: the up side's reference went through one 10 µm²
nfet unit and one 40 µm² pfet diode near weak inversion, σ ≈ 2.4 % of up/dn
mismatch against the 2 % budget, 3σ static offset 30–42 ps.

**Cause.** Up/dn = (up-reference nfet / dn units) × (up units / pfet
diode); the iref diode cancels. With one-unit references the two single
devices dominate: for the kit's matching constants (3.36 mV·µm nfet_01v8,
5.86 mV·µm pfet_01v8, Vt only) and gm/I ≈ 14 /V, one 10/1 nfet unit has
σ(I) ≈ 1.5 % and one 40/1 pfet unit ≈ 1.2 %, so σ(up/dn) ≈ 2.1 % at code 6.

**Fix.** The up reference runs at full scale: 8 nfet units pull 160 µA out of
8 pfet units, each with its cascode. Every unit is longer at the same W/L and
current (nfet 30/3, pfet 80/2: Vov and headroom unchanged, area ×9 and ×4), so
σ(up/dn) ≈ √((0.50² + 0.61²)(1/8 + 1/7)) ≈ 0.4 % at code 6. The unit gates
never switch (segments switch their cascodes), so the larger gate area moves
no charge at a code or run change; the iref node settles ~0.5 µs after the
bias comes up, before the loop closes. The hold driver's tail is a resistor,
so hold does not wait for it. A replica loop at vctrl was weighed and not
built: with cascoded units the systematic part is already ≤ 0.6 % over the
window, and the replica's own units set the random part just as the
full-scale reference does.

**Result.** Nominal mismatch over out = 0.4 V, vmid, vdd − 0.4 V: 0.37 % at
tt. `signoff sim signoff/olas.toml pfd_cp --corner tt --samples 10 -j 2`
(cells of commit 6c8dd08): 3σ mismatch 1.37, 1.60 and 1.97 % at the three
levels, against 2 %, worst sample −1.73 % (Olas blocks, Pump and PFD,
mismatch samples). The static offset of the same samples runs 7 to 46 ps,
which is in the note on the static offset over vctrl.
