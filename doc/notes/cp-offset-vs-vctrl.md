# cp: static offset changes with vctrl and temperature

**Seen.** Open item from the first landing: static ref–fb offset +1.6 ps at
the tt lock point (vctrl 0.92 V) but −23 ps in a bring-up run locked at
0.50 V. With the pump of R-6 and R-8 and the pfd_cp bench's charge balance
(PFD and pump with aligned edges, out held at 0.4 V, vmid and vdd − 0.4 V,
offset = edge delay − net charge / Icp), the first tt run gave −0.3, +20.2 and
+7.7 ps.

**Cause.** The pump's output switches hand over where their gates cross
their thresholds, and the thresholds move with out. The pfet switch needs
its gate within ~0.1 V of vss under a source pu pinned at ~1.1 V by its own
|Vt| (~1 V) for out below ~1 V, but pu follows out at vdd − 0.4 V; the nfet
switch's source nd is pinned at ~0.76 V for out above ~0.8 V but follows out
at 0.4 V. Each regime change moves that side's effective pulse by 10–20 ps
at 140 µA. The same |Vt| sets how much of the up pulse counts, so the
balance also moves with temperature (pfet |Vt| falls when hot).

A measurement fault was found on the way: the net charge a cycle depends on
the time step. At 25 ps maximum step the tt offsets read −11.7, +7.2, −5.0 ps;
at 10 ps −0.2, −3.1, −1.3 fC (within 1 ps of the 2 ps and 5 ps runs). The
edge deck now steps at 10 ps. The PFD's flip-flops also came out of the
operating point in a set state, which left the dump amplifier recovering
through the measured cycles; the deck now releases the PFD's enable at 1 ns.

**Attempts** (pfd_cp edge deck, `benches/pfd_cp_edges.sp` by hand with the
corner's header, offsets at 0.4 V / vmid / vdd − 0.4 V):

1. Faster slow edges in the PFD's splitters (pfet 1.4 → 2.4 µm on up/upb,
   nfet 0.7 → 1.2 µm on dn/dnb): tt spread 14.3 → 12.8 ps; kept. Faster still
   (3.6/1.8 µm) gave 15.3 ps.
2. Cross-coupled NOR/NAND splitters, so each rail rises only two gate delays
   after the other has fallen (make before break at any threshold): tt
   −10.0 / −17.3 / −36.6 ps, spread 27 ps; not kept.
3. Smaller output switches (nfet 4 → 2 µm, pfet 12 → 8 µm) for less channel
   charge into out, nfet switches lvt: tt spread 20 → 14 ps; kept. A dummy
   nfet on out moved all three by −2.5 ps and was not kept.
4. Wider cascodes (nfet 10/0.5, pfet 20/0.5 a unit), which keep the DC
   currents at the window's ends: ss spread 21 → 15 ps; kept.
5. lvt pfet switches (8/0.35): tt 0.5 / 2.3 / −15.9 ps and t_on 0.608 ns at
   ss; not kept.

The up flop's reset trim (two weak inverters, the first at l = 0.17 µm) then
centres tt. Removing the PFD's reset delay line shortened t_on at ss to
0.54 ns but moved every offset +10 to +20 ps and left ff's t_on at 0.25 ns;
not kept.

**Result** (pfd_cp bench, `signoff sim signoff/olas.toml pfd_cp --corner C`
and `signoff sim benches/crossings.toml pfd_cp --corner X`, cells of commit
6c8dd08; offsets at 0.4 V / vmid / vdd − 0.4 V, table in Olas blocks, Pump
and PFD):

| point | offset, ps | t_on up / dn, ns |
|---|---|---|
| tt | 0.1 / 6.2 / −2.8 | 0.42 / 0.37 |
| ss (125 °C) | −9.8 / 5.0 / −10.0 | 0.59 / 0.52 |
| ff (−40 °C) | 5.4 / 14.0 / 7.8 | 0.31 / 0.28 |
| ss_cold | 16.2 / 26.2 / 31.3 | 0.51 / 0.55 |
| ff_hot_low | −8.5 / 2.3 / −2.8 | 0.40 / 0.36 |
| ff_rc_high | 6.9 / 14.8 / 6.3 | 0.31 / 0.28 |
| ss_rc_low | −19.0 / 5.3 / −5.8 | 0.59 / 0.52 |

The design value of 10 ps is met at tt and missed at ss (by 0.03 ps at
vdd − 0.4 V), at ff and at three of the four crossings. ss_cold is the worst
point and the only one where the dn pulse is longer than the up pulse: the
up flop's reset trim, which leaves up 30–70 ps longer everywhere else, falls
short there and the net charge is 8–9 fC a cycle towards dn. The other
temperatures of the corners (`--at temp=T`) were not run.

With device mismatch (`signoff sim signoff/olas.toml pfd_cp --corner tt
--samples 10 -j 2`) the worst level's offset is 6.96 to 45.9 ps over the ten
samples, nine of them over 10 ps, while their current mismatch is at most
1.7 % (about 7 ps at t_on 0.42 ns). The rest comes from mismatch in the
reset timing and in the switches' thresholds, so a trim of the nominal
balance alone will not hold 10 ps on silicon. Still open: the
pfet switches' conduction window is the cause, and a pump whose switches
keep the same overdrive at every vctrl (or a replica that trims the balance
at vctrl) would remove it. The balance is a timing trim and must be redone
on the extracted PFD and pump.

**Integration method.** The enable deck read trap ringing as a slow
turn-on (note on the turn-on with hold falling), so the edge deck was run
once by hand at tt with Gear in place of trap, on the cells of commit
8626da1 with the corner's header. The offsets came out −2.1 / 4.2 / −4.4 ps
against −0.1 / 6.0 / −3.1 ps of the bench's trap run (edge delay d0 −0.81
against −1.76 ps), so the spread over vctrl (8.6 against 9.1 ps) holds but
each level moves by 1 to 2 ps with the method. The offset figures therefore
carry about 2 ps of numerical uncertainty. The bench keeps trap here, and ss
and ff were not run with Gear. No new design attempt on the offset was made
with this pump, so the misses above stand.
