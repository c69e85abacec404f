# Loop: static offset of +24 ps at ss after the divider's faster fb edge

**Seen.** The loop bench's run 0 (static ref-fb offset for zero net charge a
cycle) read +0.74 ps at tt, +0.81 ps at ss and −1.32 ps at ff in the sign-off
rehearsal at 30e4771. At f62aa06 it read +24.16 ps at ss and +8.64 ps at ff.
The design value is 10 ps. In between, the divider was rebuilt (17786db) with
an AC-coupled converter and a wider TSPC output path (q pull-down pair 2 to
3 µm, qb pfet 3 to 6 µm), so fb reaches the PFD with a faster edge.

**Runs.** Every run-0 figure below is the run-0 deck of the loop bench, run
by hand with one ngspice thread, and read as the bench reads it (linear
interpolation between the trials on either side of zero charge in the last
cycle). The ss and ff decks are the run-0 folders of the f62aa06 rehearsal,
with the cell under test swapped into their cells.spice. No tt folder of that
rehearsal was available, so the tt deck is an earlier tt run-0 deck of the
same form (lock point c1 = 0.797 V, pump code 6, vth 0.9 V) with the tt
header and the f62aa06 cells. Its lock point was not recomputed for f62aa06.

**Cause.** With the TSPC cell of 665f22a (before the rebuild) in place of the
new one, and nothing else changed, ss reads +0.75 ps (162 CPU-s) against
+24.16 ps. The divider cell accounts for the whole move. As in the
reference-path note on run 0, a flip-flop's clock-to-Q depends on its input's slope, so a faster fb
edge starts dn earlier for the same crossing at vdd/2, and fb must lag ref
further for zero charge. The PFD's up-reset trim had been set against the
old, slower fb edge. The edge rates themselves were not measured here.

**Attempts.**

| attempt | change | corner | run 0, ps | CPU |
|---|---|---|---|---|
| 0 | none (trim l = 0.17 µm, qb pfet 6 µm) | tt / ss / ff | +16.23 / +24.16 / +8.64 | 167 s at tt |
| 1 | trim first stage l = 0.15 µm | ss | +32.56 | 146 s |
| 2 | as 1, trim second stage twice as wide | ss | +43.87 | 146 s |
| 3 | trim first stage l = 0.22 µm | tt / ss / ff | −3.88 / +1.83 / −3.56 | 186 / 157 / 169 s |
| 4 | qb pfet 4 µm (two fingers), trim as before | ss | +10.77 | 193 s |
| 5 | qb pfet 3 µm, trim as before | tt / ss / ff | +0.57 / +0.79 / −0.72 | 164 / 207 / 198 s |

The ss and ff figures of attempt 0 are the rehearsal's own. A shorter trim
(attempts 1 and 2) makes the offset more positive, because the trim lengthens
up's pulse and up's charge was already short. Attempt 3 centres run 0 but
lengthens the up pulse, and the pump bench (`signoff sim signoff/olas.toml
pfd_cp --corner C`) then read an up t_on of 0.604 to 0.613 ns at ss against
the 0.6 ns budget (offsets −11.43 / +4.33 / −12.49 ps, mismatch 0.49 %,
624 CPU-s). At tt it read t_on 0.438 / 0.407 ns and offsets −1.91 / +4.08 /
−5.53 ps (667 CPU-s). Any trim that brings ss within 10 ps lengthens the up
pulse past 0.6 ns there, so the trim alone cannot do it.

**Fix.** The qb pfet of the TSPC stage is back to 3 µm (attempt 5), and the
PFD's trim is unchanged. The q pull-down pair keeps its 3 µm. The qb pfet is
shared by the four stages, so every stage's qb rise is slower than in
17786db.

**Result** (cells of attempt 5; pump offsets at out 0.4 V / vmid /
vdd − 0.4 V; t_on the longest up and the shortest dn pulse over the three
levels):

| corner | run 0, ps | pump offset, ps | t_on up / dn, ns | mismatch, % | pump bench CPU |
|---|---|---|---|---|---|
| tt | +0.57 | +1.26 / +6.87 / −2.35 | 0.424 / 0.376 | 0.37 | 512 s |
| ss | +0.79 | −9.35 / +5.31 / −10.42 | 0.596 / 0.527 | 0.49 | 519 s |
| ff | −0.72 | +5.76 / +15.12 / +8.88 | 0.316 / 0.283 | 0.38 | 536 s |

The divider bench (`signoff sim signoff/olas.toml divider --corner ss`,
210 CPU-s) gives a delay of 0.470 ns at 4.0 GHz and 0.475 ns at 4.6 GHz,
against 0.406 and 0.411 ns with the 6 µm pfet and the 0.6 ns budget. The
divider was not rerun at tt, ff or the crossings (ss_cold was the worst
point before, at 0.473 ns), and the model and the loop bench take the
divider's delay at each point from their own runs.

The crossings, the other temperatures of the corners and the mismatch
samples were not run with these cells. The trim is a timing balance between
two edges and must be redone when the divider's last stage or the reference
path changes, and on the extracted PFD and divider.

**Not landed.** These runs were made on the divider of 17786db, which was
withdrawn for the drift of its converter's delay in the whole loop (note on
the divider's delay). The divider of 665f22a, with its 3 um qb pfet, is in
place, and run 0 reads +0.74 / +0.81 / −1.32 ps on it (tt / ss / ff, loop
bench at 30e4771 and 012b9c8).
