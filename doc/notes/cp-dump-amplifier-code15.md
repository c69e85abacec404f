# cp: dump amplifier too weak for the larger pump codes

**Seen.** Design review R-8: the dump amplifier (symmetric OTA, mirror gain 7
from a 10 µA tail) sourced at most 7 × 20 µA = 140 µA, half that with vctrl
under 0.55 V or over 1.2 V where only one input pair works, while the
register allows code 15 (320 µA). With one side of the pump on for long, the
dump node then drifts until a source or sink leaves saturation, and charge
sharing returns at the next switch.

**Cause.** A class-A output can give only twice its quiescent current; making
it carry 320 µA that way would have cost ~0.36 mW of quiescent current, a third
of the pump's budget.

**Fix.** A class-AB follower. The rail-to-rail input stage (nfet and pfet
pairs summed in lvt diodes) is mirrored into the output gates a and b, which a
floating pair holds apart; translinear loops set 8 × 2.5 µA of quiescent
current in the output (pfet_01v8_lvt 32/0.5, nfet 8/0.5), which swings well
past 320 µA either way. Miller capacitors of ~0.8 pF from dump to a and b;
5.5 pF still holds dump through the short pulses of lock.

**Result.** pfd_cp bench (`signoff sim signoff/olas.toml pfd_cp --corner C`),
code 15, one side held on at DC: dump within 1–12 mV of out at 0.4 V and at
vdd − 0.4 V at every point run (dump15_dc_*). In the pulse deck (one-sided
pulses of 2 and 4 ns at code 15) dump moves 160–210 mV during a 4 ns pulse,
set by the 5.5 pF and the output stage's slew, and each pulse leaves a fixed
charge of up to ~40 fC beside its ~1.3 pC (qfix15_*). The cells of commit
6c8dd08 give 176–199 mV and up to 50 fC (ss, dn at 0.4 V) at tt, ss and
ff, and 153–228 mV and up to 42 fC at the crossings (Olas blocks). These pulses only occur
during acquisition; in lock up and dn overlap and dump sees only the net
offset's charge. Doubling the output devices cut the drift from 258 to
190 mV at tt; doubling the first stage's current as well gave 186 mV and was
not kept.
