# Phase-noise estimate: an FM sensitivity of exactly zero

**Seen.** The model bench stopped in its VCO noise estimate at tt −40 °C
and ff −40 °C with "phase noise of 0.0 cannot be expressed in dBc/Hz"
(both runs of commit 9c62fab, and ff −40 °C in the round before). After
the change below, the rerun at tt −40 °C (commit 1c07edb) named the entry:
the core current (tail).

**Cause.** The model effort measures each FM entry's frequency over 5
cycles (1.24 ns) from two `meas` crossing times that the deck echoes with
6 significant digits (2.03844E-09 s), so the frequency moves in steps of
about 32 kHz. The tail's 50 µA step resolves 0.64 MHz/mA. At tt −40 °C
the tail run printed the same two times as the reference run, while its
amplitude rose from 1.0123 to 1.0188 V, so the step did act and the
frequency moved by less than one step. The sensitivity came out exactly
0, and its zero noise had no value in dBc/Hz.

**Fix.** `fm_sources` in `benches/pnoise.py` leaves an entry with a
sensitivity of exactly 0 out of the sources and names it. The model bench
prints the count as pn_fm_unresolved and the names on stderr, and the pn
bench prints the count as well. An entry below the resolution adds less
than it would at one step: the tail's −118.7 dBc/Hz at 3.0 MHz/mA in the
first landing's pn run at ss scales to about −132 dBc/Hz at 0.64 MHz/mA.

**Later fix.** The same quantisation applied to every FM entry, and at
the full effort it was coarser than it looked: its later crossing time
passed 10 ns and was printed to 0.1 ps, which gave steps of 80 kHz. Each
FM run now forms its frequency inside ngspice as the deviation from
4 GHz and prints that to about 10 Hz (see the note on the pn bench's
CPU). The handling of an exact zero above stays.
