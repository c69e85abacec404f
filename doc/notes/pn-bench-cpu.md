# pn: the bench took 1379 CPU-s against its 8-minute budget

**Seen.** The sign-off run at 363348a printed cpu_s = 1378.5 for the pn
bench at ss (−113.146 dBc/Hz, isf_rms 0.7347, q_max 902 fC). The file
times of its run folder split the time as follows.

| part | runs | time, s |
|---|---|---|
| lock search | six frequency runs of 16 ns | 131 |
| settle run | 100 ns at 50 steps a cycle | 141 |
| FM runs | twelve processes of 11 ns | 204 |
| ISF | a reference run and a kicked run, 95 ns each at 200 steps a cycle | 891 |
| operating points, FM noise, frozen noise | | 12 |

The model bench calls the same estimate at model effort, about 145 s a
point (file times of its ff −40 °C folder in the same run: FM runs 67 s,
ISF 35 s, settle run 29 s).

**Cause.** The ISF took two thirds of the time. Its reference run doubled
it, the tank was kicked over a whole period where the gate was already
kicked over half of one, and each kick was given 2.5 ns.

**Fix.** Each change was first judged on the waveforms of the sign-off
run's ISF (`isf_kick.dat` and `isf_ref.dat` in its estimate folder, the
phase steps recomputed with `phase_steps`), then in whole runs.

- The phase has settled 1.0 ns after a kick. Fitting from 1.0 or 1.2 ns
  instead of 1.5 ns moved the 36 phase steps by 0.35 % and 0.20 % rms.
  With the fit from 1.2 ns and only 2.0 ns between kicks they moved by
  0.53 %. The kicks are now 2.0 ns apart, with the fit from 1.2 ns.
- Both ports are kicked at 12 phases over half a period and
  Γ(x + π) = −Γ(x) gives the rest. The first 12 tank kicks of the
  sign-off run, scheduled at the phases the new schedule asks for, give
  an ISF rms of 0.7299 this way, against 0.7351 from all 24 recomputed
  the same way (curves 1.3 % rms apart). The last 12 give 0.7415. The whole-period ISF had a DC value
  of −0.0088 of its rms.
- Without the reference run, a line through all crossings stands in for
  it. The steps then differ by 4.7 % rms, almost all in the kicks of the
  first 15 ns (1.3 mrad at the first kick, against 7.6 mrad rms), where
  the phase of the unkicked run still bends after the .ic start. From the
  kick at 15 ns on they differ by 1.1 %, and by 0.65 % from 20 ns. The
  first kick now comes at 12 ns. Neither effort makes the unkicked run
  any more, so the code for it was removed. The ISF at 100 steps a cycle,
  rerun by hand at run 1's point after that removal, gave the same samples
  to the last printed digit.
- The ISF transient runs at 100 steps a cycle. At run 1's point (tank
  and gate ISFs of run 1, then the same deck at 100 steps a cycle by hand)
  the tank ISF rms was 0.7437 against 0.7391 and the gate's 0.6915
  against 0.6931, with the curves 1.1 % and 1.0 % rms apart. That run
  took 129 CPU-s against 239 s.
- The FM runs measure 13 cycles after 4 ns (20 cycles after 5 ns before),
  and the lock search's runs 20 cycles after 6 ns (27 after 8 ns).

Each FM run now forms its frequency inside ngspice, as the deviation from
4 GHz, and prints it to about 10 Hz. The old runs printed the two crossing
times, and the later one (past 10 ns) only to 0.1 ps, so the frequency
moved in steps of 80 kHz, or 16 MHz/V at a 5 mV step. The tail's run and
the reference printed the same end time in the sign-off run, and its
0.80 MHz/mA was half of one such step. The new print and the shorter
window came in the same run, so their shares of the change in the FM terms
(below) were not separated.

These were tried and not kept:

- KLU on a lock-search deck (freq03_try1 of the sign-off run) took
  25.1 CPU-s against 20.8 s with the default solver, with the same
  crossing times.
- A settle run of 60 ns instead of 100 ns left node means up to 72 mV
  away from the 100 ns run's (xv.gbias, and 57 mV at xv.ga and the tail),
  so the settle run keeps its length.

| run | change | CPU-s | pn_1mhz_dbc | ISF sources | FM terms | isf_rms | q_max, fC |
|---|---|---|---|---|---|---|---|
| sign-off at 363348a | none | 1379 | −113.146 | −115.16 | −117.45 | 0.7347 | 902.0 |
| run 1 | all above at 200 steps a cycle | 583 | −113.654 | −115.25 | −118.77 | 0.7391 | 899.8 |
| run 2 | all above, 100 steps a cycle (commit beccd62) | 700 | −113.639 | −115.23 | −118.77 | 0.7438 | 900.3 |

Runs 1 and 2 are `signoff sim signoff/olas.toml pn --corner ss` on this
branch, while other benches ran on the machine. Every part of run 2 was
slower than the same part of run 1, so the CPU-seconds depend on that load
(file times of the run folders, in seconds).

| part | run 1 | run 2 |
|---|---|---|
| lock search | 88 | 116 |
| settle run | 115 | 179 |
| FM runs | 130 | 216 |
| ISF (200 and 100 steps a cycle) | 239 | 174 |
| the rest | 11 | 15 |

At run 1's speed, run 2's parts add up to about 475 s, just under the
480 s budget, and the ISF at 100 steps a cycle took 129 s by hand. Under
the load of run 2 the bench stays over its budget.

Both runs chose code 3 and locked at vctrl 0.7452 V (0.7418 V in the
sign-off run, whose lock runs were longer).

Run 1 moved pn_1mhz_dbc by 0.51 dB and run 2 by 0.49 dB, nearly all of
it in the FM terms. Run 2 differs from run 1 by 0.02 dB. The
ISF sources moved by 0.1 dB or less each, except three that only the
flicker part carries. M1/M2 read −118.98 against −119.10 dBc/Hz, the coil
−120.94 against −121.01 and M3/M4 −121.68 against −121.74. The amplitude
loop fell from −130.4 to −138.8 dBc/Hz, the rail from −134.3 to −140.3 and
the bias from −137.4 to −161.2. Their 1 MHz noise reaches L through the
DC value of the effective ISF, which symmetry makes zero for a device that
feeds both sides alike. The half-period ISF is antisymmetric by
construction, where the whole-period one carried its sampling error into
that DC value. The FM terms fell from −117.45 to −118.77 dBc/Hz. Their
sensitivities are now resolved, where the old steps of 80 kHz were as
large as the smaller ones: the tail's went from 0.80 to
0.35 MHz/mA, the rail's from 16.5 to 6.8 MHz/V and bank2's from 9.4 to
3.2 MHz/V, while the four varactor groups moved by 2 to 17 %.

**Model effort.** Its CPU was not cut. The only change it takes is the FM
frequency formed inside ngspice. `pnoise.estimate` at model effort was run
by hand at run 1's point and corner (code 3, vctrl 0.7452 V, the header
and netlist of run 1), once with the code of this branch and once with the
code before it. The model bench itself was not run.

| code | CPU-s | pn_1mhz_dbc | ISF sources | FM terms | gtap, MHz/V | rail, MHz/V | tail, MHz/mA |
|---|---|---|---|---|---|---|---|
| before | 192 | −108.93 | −116.0 | −109.89 | −57.0 | 22.8 | 1.28 |
| this branch | 173 | −108.85 | −116.0 | −109.79 | −56.2 | 25.8 | 1.48 |
| full effort, run 2 | | −113.64 | −115.2 | −118.77 | −4.3 | 6.8 | 0.35 |

Both runs did the same work, so the CPU difference is the machine's load.
At the same point the model effort reads 4.8 dB above the full effort, and
nearly all of it is in the three entries that move the amplitude: fm_gtap
gives −111.2 dBc/Hz against −133.6, fm_tail −117.6 against −130.2. Their
sensitivities are total derivatives, with the amplitude loop's nodes
following the step, and the model effort measures them 2 ns after the
start over 1.5 ns, where the full effort waits 4 ns and measures over 4 ns.
The varactor groups agree within 8 %. Which window gives the settled value
of the amplitude entries has not been measured.
