# cp: the pump needs 100 to 300 ns to come on after en

**Seen.** The loop's run T showed the up current coming on 80 to 150 ns
after en_cp, so the first cycles after CLOSE gave net down charge. The
pump's enable deck (pfd_cp bench, `benches/pfd_cp_enable.sp`: code 6, one
side held on, out held at 0.98 V, en stepped at 5 ns with hold low, and
again with hold falling as en rises, as the logic's CLOSE does) was run by
hand with the corner's header on the cells of commit 3b16d0d. The figure is
the time after en at which the current last leaves 1 % of its settled value
(an op with en high), in a 300 ns window:

| corner | up | dn | up, with hold | dn, with hold | up at 20 / 40 / 80 / 150 ns, µA |
|---|---|---|---|---|---|
| tt | 293 | > 300 | 230 | 221 | 14.8 / 11.1 / 173 / 156 (settled 140.4) |
| ss | > 300 | > 300 | > 300 | > 300 | 2.6 / 0.2 / 112 / 127 (settled 111.3) |
| ff | > 300 | 195 | > 300 | > 300 | −9.1 / −7.3 / 204 / 184 (settled 176.4) |

The up current overshoots by 10 to 25 % after it comes on, and the down
current overshoots by about 15 % straight away.

**Cause.** Two things, seen on the bias nodes of the tt deck:

1. With en and hold low, the up reference's cascodes were switched off, so
   vbp rose to 1.39 V. When en rose, the 160 µA of the reference had to pull
   the unit gates on vbp (tens of pF of gate area) back to 0.66 V, which took
   about 60 ns.
2. A segment that is off has no current, so its units sit in triode at
   Vds = 0. When the segment turns on, each unit gives back about a third of
   its channel charge to its gate node. iref rose 14 to 24 mV and vbp fell
   16 mV, and only the 20 µA of the bias and the 160 µA of the up reference
   remove it, so the currents ran 15 % high for 100 ns or more. The deck
   with hold falling shows this without the first cause, because hold = 1
   already kept the up reference on. There the change-over of the segments'
   cascode gates also stepped vbpc by +0.14 V and vbnc by −0.06 V.

Keeping the up reference on while the pump is off fixes only the first
cause. The second remains whenever the units stop, whatever holds their
gates.

**Fix.** The selected units never stop. Every segment has a second cascode
(the same size as its output cascode) from its units' drain to the dump
node. While run = en · not hold is low, the dump cascodes of the selected
segments carry their current into the dump, and the dump amplifier holds
the dump at out. When run rises, the output cascodes take over from the
dump cascodes. The units stay in saturation at the same drain voltage, so
no unit charge moves. The up reference and the dump amplifier are always on
(the act signal is gone). The cascode biases vbnc and vbpc have 7.2 pF each
instead of 1.8 pF, because the change-over of the cascode gates moved vbpc
by 0.13 V at 1.8 pF, which put the units near triode again.

**Attempts** (enable deck by hand, tt, settle times in ns for up / dn, en
alone and with hold falling):

| attempt | up | dn | up, with hold | dn, with hold |
|---|---|---|---|---|
| cells of commit 3b16d0d | 293 | > 300 | 230 | 221 |
| 1. dump cascodes, up reference and amplifier always on | 180 | 146 | 212 | 193 |
| 2. as 1, with 7.2 pF on vbnc and vbpc (commit 8626da1) | 28.5 | 13.3 | 96.5 | 76.7 |

In attempt 1 the up current was within 4 % at 20 ns, and the rest was the
step on vbpc and vbnc. In attempt 2 the up current is within 1.1 % at 8 ns
at tt with hold falling, and the 96 ns is a slow tail below 1.1 % while vbpc
recovers through its 5 µA diode.

**Result.** pfd_cp bench, `signoff sim signoff/olas.toml pfd_cp --corner C`,
on the cells of commit 3b16d0d (before) and 8626da1 (after). The enable
figures of the first column come from the hand runs above.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| en_up_settle_ns | 293 | 28.5 | > 300 | 27.4 | > 300 | 54.0 |
| en_dn_settle_ns | > 300 | 13.3 | > 300 | 12.4 | 195 | 15.0 |
| en_close_up_settle_ns | 230 | 96.5 | > 300 | 185 | > 300 | > 300 |
| en_close_dn_settle_ns | 221 | 76.7 | > 300 | 187 | > 300 | > 300 |
| en_up_20ns_ua | 14.8 | 138.9 | 2.6 | 109.9 | −9.1 | 175.9 |
| mismatch_pct | 0.368 | 0.368 | 0.491 | 0.491 | 0.384 | 0.384 |
| offset_lo_ps | 0.07 | −0.14 | −9.79 | −10.50 | 5.36 | 5.27 |
| offset_mid_ps | 6.21 | 5.97 | 5.04 | 4.70 | 13.97 | 13.74 |
| offset_hi_ps | −2.82 | −3.12 | −10.03 | −10.55 | 7.80 | 7.52 |
| icp_code6_ua | 140.4 | 140.4 | 111.3 | 111.3 | 176.5 | 176.5 |
| icp_code15_ua | 320.8 | 320.8 | 254.4 | 254.4 | 403.4 | 403.4 |
| qfix15, worst, fC | 30.4 | 27.8 | −50.0 | −57.2 | −16.7 | −18.5 |
| dump15_lo_mv | 190.4 | 187.7 | 179.0 | 177.1 | 198.5 | 195.6 |
| leak_idle_na | 0.0034 | 0.0034 | 0.290 | 0.290 | 0.0041 | 0.0041 |
| leak_off_na | 0.298 | 0.0034 | 7.51 | 0.290 | 0.052 | 0.0041 |
| hold_pump_na | 0.0075 | 0.0075 | 0.479 | 0.477 | 0.0023 | 0.0023 |
| hold_rout_ohm | 151 | 151 | 248 | 248 | 84.3 | 84.3 |
| idd_off_ua (en and hold low) | 40.2 | 365.6 | 27.7 | 291.2 | 54.5 | 458.9 |
| idd_idle_ua (en high, no pulses) | 365.5 | 365.5 | 291.2 | 291.2 | 458.9 | 458.9 |
| cpu_s | 291 | 427 | 239 | 399 | 362 | 523 |

The supply currents of the first column come from the bench's DC deck run
by hand on the old cells. Current per code, mismatch, the hold driver and
the leakage in hold are unchanged. The leakage with en low fell, because
the output cascodes are now the only path to out.

**Open.**

- The supply current with en and hold low rose by 325 µA at tt, where the up
  reference accounts for about 165 µA. The rest is the code's current
  flowing from the up units through the dump to the down units, and the
  dump amplifier. With the logic as built, en_cp is low only while hold is
  high, when the hold driver already draws about 1 mA. Units that stop
  cannot avoid the charge of cause 2, so a lower figure needs a pump whose
  gate nodes recover faster.
- The static offset at ss moved from −10.03 to −10.55 ps (vdd − 0.4 V) and
  from −9.79 to −10.50 ps (0.4 V), about 0.07 fC a cycle. Restoring the
  amplifier's tail switches, tied on, gave −10.38 ps at 0.4 V, so most of
  the change comes from the dump cascodes or the larger bias capacitors.
  The worst fixed charge at ss (qfix15, dn at 0.4 V) grew from 50 to 57 fC.
- With hold falling, the currents stayed outside 1 % for 185 ns at ss and
  beyond 300 ns at ff. That was trapezoidal ringing of the hold switches'
  gate charge through the deck's ideal sources, and with Gear in the enable
  deck the same cells settle within 24 ns at tt, ss and ff (note on the
  turn-on with hold falling). The vbpc tail described there is real but
  stays inside 1 %. More capacitance or more bias current on vbpc and vbnc
  was not tried.
- The loop's run T has not been rerun with this pump.
