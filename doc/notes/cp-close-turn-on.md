# cp: turn-on with hold falling read as slow by trap ringing

**Seen.** pfd_cp bench, enable deck (`benches/pfd_cp_enable.sp`, code 6,
one side held on, out held at 0.98 V), cells of commit 8626da1: with hold
falling as en rises (the logic's CLOSE) the current stayed outside 1 % of
its settled value for 96 ns at tt, 185 ns at ss and over 300 ns at ff, while
with hold low it settled in 28, 27 and 54 ns. The bias nodes vbpc, vbnc,
vbp and iref moved the same way in the two cases to within 0.1 mV.

**Cause.** A numerical artefact of the deck, not a current of the pump.
Hand runs of the enable deck at tt with 0 V probes in series with the hold
switches showed that, after hold falls, the switches' gates draw a current
from the hold source that alternates in sign at every time step (±7.9 µA at
50 ns), and their drains pass ±1.44 µA of it into the ideal out source, also
alternating. The out current read 141.46 and 137.66 µA on successive 0.2 ns
steps around its settled 140.37 µA. This is trapezoidal integration ringing
on the gate capacitance of the 30 µm and 60 µm hold switches, left between
two ideal sources by the 0.1 ns edge of hold, and it decays over several
hundred ns. The last-time-outside-1 % test read it as slow settling. The
same deck with en alone has no large device on an ideal edge, so it rang
less.

**Fix.** The enable deck integrates with Gear, which damps the ringing. The
pump is unchanged. The real tail that remains is vbpc recovering through
its 5 µA diode from the cascode change-over (0.41 to 0.39 V over 300 ns at
tt), which keeps the current within 1 % from about 20 ns.

**Attempts** (enable deck at tt by hand with the corner's header, unless
the run says otherwise; settle times up / dn with hold falling, in ns):

| attempt | run | result |
|---|---|---|
| cells of 8626da1, trap | `signoff sim signoff/olas.toml pfd_cp --corner tt` | 96.5 / 76.7 |
| 1. hbuf tied to the dump node through a small switch while hold is low, so the off hold switches see no voltage (not kept) | hand, trap | 96.5 / 77.1, switch current unchanged |
| 2. standard nfet in place of the lvt out hold switch (not kept) | hand, trap | 79.3 / 83.5, switch current of the other sign (+1.9 µA at 50 ns) |
| 3. hold falling over 20 ns in the deck | hand, trap | switch currents below 13 nA from 30 ns on |
| 4. Gear integration in the enable deck (kept) | hand, tt / ss / ff | 19.6 / 11.2, 23.2 / 11.8, 23.0 / 13.8 |

Attempts 1 and 2 were made before the alternating sign was seen. Attempt 3
shows that the current follows the edge's rate, as integration ringing does.

**Result.** pfd_cp bench, `signoff sim signoff/olas.toml pfd_cp --corner C`,
before (cells of 8626da1, trap) and after (the same cells, Gear in the
enable deck):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| en_close_up_settle_ns | 96.5 | 19.6 | 185 | 23.2 | > 300 | 23.0 |
| en_close_dn_settle_ns | 76.7 | 11.2 | 187 | 11.8 | > 300 | 13.8 |
| en_up_settle_ns | 28.5 | 19.2 | 27.4 | 22.6 | 54.0 | 22.4 |
| en_dn_settle_ns | 13.3 | 10.8 | 12.4 | 10.8 | 15.0 | 13.2 |
| en_up_20ns_ua | 138.9 | 138.8 | 109.9 | 110.0 | 175.9 | 174.3 |
| en_up_settled_ua | 140.4 | 140.4 | 111.3 | 111.3 | 176.4 | 176.4 |
| cpu_s (whole bench) | 492 | 496 | 738 | 505 | 525 | 539 |

The before runs already held the range deck of the note on the PFD's linear
range (at ss with its first 15-point grid, hence the CPU). Every figure of
the other decks is the same in both runs, as the cells did not change:
mismatch 0.37 / 0.49 / 0.38 %, Icp at code 6 140.4 / 111.3 / 176.5 µA,
offsets as in the note on the static offset over vctrl, qfix15 worst 27.8 /
−57.2 / −18.5 fC, leak_idle_na 0.0034 / 0.29 / 0.0041, hold_rout_ohm 151 /
248 / 84, idd_off_ua 366 / 291 / 459 (tt / ss / ff).

**Open.** The other decks of the bench still integrate with trap. The edge
deck's net charge is read as an integral over three cycles, where ringing of
alternating sign cancels, but it was not rerun with Gear. The crossings were
not rerun.
