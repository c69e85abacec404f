# Divider: fb toggled with en low after the converter change

**Seen.** `signoff sim signoff/olas.toml divider --corner tt`, cells with
the AC-coupled inverter converter and a 2/5 um second inverter (lvt nfet):
fb_moves_off = 1.84 V, so fb kept toggling with en low and the input
running. The same deck at ss gave 8.9 mV. Before the change it was 3e-11 V.

**Cause.** With en low the CML outputs are still (0.5 mV of differential
ripple in an off-state deck, tt, 12 ns). The first inverter rests at its own
trip point, and the second inverter's trip point was within 10-20 mV of that
level, so k0 rested near 1.0 V. A TSPC stage whose clock sits near mid-rail
is a three-stage ring (n1, n2, q), and the chain oscillated.

**Fix.** The second inverter's trip point is placed above the first
inverter's rest level: a standard-Vt nfet of 1 um and a 6 um pfet. k0 then
rests high (1.66-1.84 V) and the TSPC chain holds its state. The timed
rising edge of k0 comes earlier, and its falling edge, which times nothing,
comes later.

| attempt | second inverter | trip point above ob's rest, tt / ss / ff / ss_cold / ff_hot_low | k0 at rest, tt | fb p-p with en low, tt / ff / ss_cold |
|---|---|---|---|---|
| before | lvt nfet 2 um, pfet 5 um | +7 / +20 / −9 / +7 / +9 mV | 0.98 V | 1.84 V / – / – |
| fix | nfet_01v8 1 um, pfet 6 um | +145 / +152 / +150 / +80 / +215 mV | 1.76 V | 2e-10 / 3e-10 / 1e-10 V |

The trip points come from a DC deck of the converter at each corner (en
low, a copy of each candidate inverter swept on its own input, 15 s each).
The last column comes from the off-state deck (the bench's powered-down
transient alone, 15 s each). The ss_cold margin of 80 mV is the smallest,
and at that crossing ob swings 0.03-1.50 V in run A, so the falling edge
still has over 0.6 V of overdrive.
