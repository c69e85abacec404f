# cp: net charge each cycle with ref and fb aligned

**Seen.** pfd_cp bench section A (PFD driving the pump, ref and fb aligned at
120 MHz, out held at vdd/2), tt: −8.4 fC a cycle, which the loop would cancel
with about −58 ps of static phase offset, although up and dn DC currents
matched within 0.6 % (mismatch × t_on gave 2.6 ps). The pump's source node pu
rose 0.13 V and the sink node nd fell 0.2 V at each edge; dump sat 30 mV below
out.

**Cause.** Four things, found one after another on the current waveform:
1. Rails crossing at vdd/2 left both switches of a steering pair off for
   ~30 ps (the pfet pair conducts only below ~0.3 V, the nfet pair only above
   ~1.3 V), so the source charged pu and the sink drained nd.
2. The dump amplifier's 0.5 µm mirrors ran at large Vov with different drain
   voltages: 30 mV systematic offset, so pu and nd moved between the two paths.
3. A static run switch in series with out (pfet at |Vgs| 0.9 V, near its
   threshold) dropped 0.16 V only in the out path.
4. The pfet pair hands over near its low rail and the nfet pair near its high
   rail, so dn's effective pulse was ~37 ps longer than up's.

**Fix.** (1) Skewed last stages in the PFD: up/upb fall fast and rise slow,
dn/dnb rise fast and fall slow, so each pair makes before it breaks
(−8.4 → −6.4 fC). (2) Amplifier mirrors at l = 1 µm and 4× width, dump
capacitor 5.5 pF for phase margin (offset 11 mV). (3) No series switch: hold and
en move the selected segments' current between the output and the dump (see
the note on the pump's enable delay). (4) The up flop's reset comes
two inverters (~35 ps) after the dn flop's. pfd_cp bench, offset_charge_ps
+5.8 tt, +6.4 ss, +2.8 ff (net up charge; mismatch × t_on gives 2.1,
5.5, 1.6 ps).

**Open.** The balance is a timing trim: 1 fF more on the up flop's RESET_B moved
it by ~5 ps. It must be re-trimmed on the extracted PFD and pump. The up/upb
rails are deliberately 50–80 ps apart at their vdd/2 crossings. The pump of
R-6 and R-8 and the balance over vctrl are in the note on the static offset
over vctrl.
