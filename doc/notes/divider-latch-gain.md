# Divider: the CML latches did not regenerate

**Seen.** `divider` bench deck, tt, 4.0 GHz, 0.3 V differential peak: with
4 um data and cross-coupled pairs and 640 Ohm loads, the master and slave
outputs sat at ~1.63 V with a few mV between them, at every point of the clock
cycle. Trying 5 um cross-coupled pairs (1 um fingers) later gave the same at
ss (swing under 10 mV).

**Cause.** The lvt nfet at these current densities is in moderate inversion
(Vgs ~0.7 V, gm/I ~12 /V). At ~175 uA a side, 4-5 um give gm ~1.2-1.5 mS,
so gm*R was below or near 1 with 640 Ohm: the hold phase cannot regenerate
and the pair of latches is only a lossy amplifier.

**Fix.** Data and cross-coupled pairs 8 um (four 2 um fingers), loads
~800 Ohm (res_high_po 2.85 x 4.8): gm*R ~1.8, swing ~0.4-0.55 V. The outputs
toggle at tt, ss and ff. (At 125 C this was still short: see the note on
regeneration at 125 C.)
