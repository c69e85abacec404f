# pn: the model effort reads its amplitude entries from an unsettled state

**Seen.** At the pn bench's point in the sign-off rehearsal at 30e4771
(ss 125 °C, code 3, vctrl 0.7452 V) the model effort gave −108.85 dBc/Hz
where the full effort gave −113.64. Nearly all of the gap was in the FM
entries that move the amplitude: gtap read −56.2 MHz/V against −4.28,
the rail 25.8 against 6.81 MHz/V and the tail 1.48 against 0.346 MHz/mA
(note on the pn bench's CPU).

**Cause.** The model effort's settling run was 25 ns long. Its last
periods give the .ic of every FM run, and at 25 ns the amplitude loop was
still far from its state: the tail source's gate (gbias) sat 171 mV, gg
165 mV and the tail node 110 mV from the means of a 100 ns run, and the
reference's swing was 0.898 V against 0.860 V. Every FM run then relaxed
from that start while it was read. A longer FM window alone did not help
(rows 2 and 3 below), a 100 ns settling run did (row 4).

**Tried.** The model effort settled for 60 ns at fixed 20 ps steps
(truncation control off), starting with the amplitude loop's four nodes
(xv.vt, xv.gbias, xv.gg, xv.tr) at the code table's settled state, which
the model bench has measured already. The amplitude entries (gtap, rail,
tail) were read over the full effort's window, 4 ns after the start for
4 ns, against a reference run of their own, and the varactor and bank
entries kept the short window. At the pn bench's point this closed the
gap, but at the model bench's own point at tt 27 °C the gtap run moved
its node 7.3 times the shift that the step gives at DC, and the
estimate's check (a fifth to five times) stopped the bench. The change
was withdrawn and the gap stays open.

The runs below called the estimate's own functions by hand on the
rehearsal's header and cells of the pn bench at ss (30e4771), with the
state from the rehearsal's model bench at ss 125 °C. CPU is the settling
run alone.

| row | settling run | start | FM window of the amplitude entries | gtap (MHz/V) | rail (MHz/V) | tail (MHz/mA) | settling CPU-s |
|---|---|---|---|---|---|---|---|
| 1 | 25 ns at 10 ps | rest | 2 + 1.5 ns | −56.24 | 25.80 | 1.477 | 18.6 |
| 2 | 25 ns at 10 ps | rest | 4 + 4 ns | −41.28 | 24.00 | 2.074 | |
| 3 | 25 ns at 10 ps | rest | 8 + 4 ns | −29.55 | 22.71 | 2.543 | |
| 4 | 100 ns at 10 ps | rest | 2 + 1.5 ns | −2.42 | 4.47 | −0.965 | 80.7 |
| 4 | 100 ns at 10 ps | rest | 4 + 4 ns | −4.16 | 6.81 | 0.346 | |
| 5 | 25 ns at 10 ps | table state | 2 + 1.5 ns | −25.40 | 12.74 | −0.450 | 19.9 |
| 5 | 25 ns at 10 ps | table state | 4 + 4 ns | −18.18 | 13.07 | 0.841 | |
| 6 | 100 ns at 20 ps, fixed | rest | 3 + 2 ns | −2.26 | 4.31 | −0.643 | 38.8 |
| 6 | 100 ns at 20 ps, fixed | rest | 4 + 4 ns | −2.99 | 5.67 | 0.124 | |
| 7 | 60 ns at 20 ps, fixed | table state | 2 + 1.5 ns | −1.60 | 2.96 | −1.224 | 15.5 |
| 7 | 60 ns at 20 ps, fixed | table state | 4 + 4 ns | −2.71 | 5.67 | 0.074 | |
| full effort | 100 ns at 5 ps | rest | 4 + 4 ns | −4.28 | 6.81 | 0.346 | |

Row 7 with the 4 ns window is the change that was tried. Its
amplitude entries stay within a factor of 1.6 of the full effort's,
except the tail, whose 50 µA step moves the frequency by about 17 kHz at
the full effort's sensitivity and is not resolved at this length. The
three entries give −137.5, −143.0 and −143.6 dBc/Hz, against −133.6,
−141.4 and −130.2 at the full effort, all more than 10 dB under the FM
sum.

The whole estimate at model effort with that change (same point, by
hand) gave:

| effort | pn_1mhz_dbc | ISF sources | FM terms | swing (V) | CPU-s |
|---|---|---|---|---|---|
| model, before (note on the pn bench's CPU) | −108.85 | −116.0 | −109.79 | | 173 |
| model, settled start (withdrawn) | −113.79 | −115.33 | −119.04 | 0.837 | 163 |
| full, pn bench in the rehearsal at 30e4771 | −113.64 | −115.2 | −118.77 | 0.859 | |

With that change the model effort read 0.15 dB below the full effort. Its ISF sources
add up to within 0.2 dB of the full effort's, but the parts differ: M1/M2
read −120.4 against −118.9 dBc/Hz and the amplitude loop −124.7 against
−137.5. The fixed 20 ps steps leave the swing 2.5 % low. The varactor
entries agree within 3 %.

The CPU by part, from the file times of that run: settling 19 s, the
nine short FM runs 48 s, the four long ones 40 s, ISF 45 s, the rest
11 s.

At tt 27 °C the same settled start was run by hand at the model bench's
4.00 GHz point of `signoff sim signoff/olas.toml model --corner tt --at
temp=27` at 665f22a (code 5, vctrl 0.8026 V), with that run's header,
cells and code table state. Then the bench itself was run with the change
at tt 27 °C, and it stopped on the gtap run.

| FM window | gtap (MHz/V) | gtap's move against its reference (mV) | its shift at DC (mV) | rail (MHz/V) | tail (MHz/mA) |
|---|---|---|---|---|---|
| 2 + 1.5 ns | −17.12 | −30.6 | −5.91 | 17.73 | 1.596 |
| 4 + 4 ns | −14.97 | −42.9 | −5.91 | 20.63 | 3.116 |

The rail's move matched its DC shift (−4.3 against −4.22 mV), so the
step is not held by the .ic. Why L3's tap follows its regulator's input
seven times further while the tank oscillates than at DC has not been
traced, and at tt 27 °C no full effort has been run to compare with.
