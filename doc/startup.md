# Start-up from reset

The logic starts Olas from reset with every enable low and the supply up.
en_bias rises first. Once ready has crossed its two-flop synchroniser on
clk_half, the sequencer raises en_vco, en_div and en_buf together, vint_c
follows 16 reference cycles later, and the band search opens its first count
window 36 reference cycles after en_vco, on code 8. Each of the two coarse
windows counts fb edges over 64 reference cycles, and the next trial code
goes on the bank 4 cycles after a window closes.

L1's tap comes from a native follower whose gate is a filtered replica (Rf,
about 90 kOhm, onto Cf, about 30 pF). The replica runs on ivco, so it starts
with the bias. While en is low a follower amplifier copies the replica onto
Cf, and the tap stands at its working level when the core starts. With en
high the amplifier is off and Rf and Cf alone filter the replica's noise.

## Bench

`benches/startup.py` (bench `startup` of `benches/startup.toml`) runs the
whole olas_pll from its operating point with every enable low, on
transistors, at 5 ps steps with the trapezoidal rule:

- en_bias at 10 ns, and en_vco, en_div, en_buf at the third clk_half edge
  after ready, through kit buffers, as the logic drives them;
- hold high and en_cp low, so the pump's hold driver holds vctrl and c1 at
  vmid, icp at code 6;
- the 125 MHz reference through the logic's mux cell and route to the PFD,
  fb loaded by the logic's flops and route, the output buffer into the ADC
  pins' route estimate;
- one 50 µA, 0.5 ns kick on outp at en_vco, since a transient has no noise;
- the two coarse windows counted in the run itself, each count deciding the
  next code as olas_search does.

The three fine decisions are taken on the codes' own counts: the same deck
with the bias enabled at its operating point, so the rail has settled before
en_vco, reads each coarse trial and every code the fine decisions and the
landing bound can ask for, 50 ns each, over its last 20 ns. A count with
fb's phase may take the floor or the ceiling of the exact count, so the
bench follows both.

| figure | meaning | row |
|---|---|---|
| outside_mode_ns | time after en_vco, to the second window's close, in 5 ns bins where the gate coil's swing exceeds 0.1 V and its cycles that swing past ±50 mV come at a rate outside 3.3 to 4.8 GHz | startup_mode, 0 ns |
| count_err_max | largest distance of a coarse window's count (fb's phase included) from the same code's count in its own mode | startup_count, 0.5 count |
| landing_margin_mhz | the search's bound (half the wider step and one fine count) less the end code's distance from 4.00 GHz at vmid, the worst of the ends the search can reach | startup_landing, 0 MHz or more |
| rail_gap_pct | L1's tap against its own-mode value when the first window opens | printed |

The rows are the project's own. They run at tt, ss and ff at −40, 27 and
125 °C and at the supply's other end at −40 °C (tt at 1.71 and 1.89 V, ss at
1.89 V, ff at 1.71 V), 13 points in all, with `make startup`. A point takes
60 to 88 CPU-minutes at the points below, and at −40 °C other than ff over
120 in its first run alone, so CI does not run this bench; the model bench's
start-up deck starts from reset too, and its lock time carries the rail as
it settles (Loop model, Lock time).

## Results

Each point is one run of `signoff sim benches/startup.toml startup
--corner C --at temp=T`. The seven points after the precharge ran on the
cells of 6a7d124 with the bench at 10c5d30 or later (up to 6a7d124 the
decks differ only in Newton's first guess at the operating point); their
figures are read from those runs' waveforms by the bench's reading at
511581f, whose decks are the same and which counts only the gate coil's
cycles that swing past half the floor. The row before the precharge ran
at 10c5d30 on the cells before it (cbc668c). Counts are fb edges over
a 64-cycle window against the same code in its own mode; the landing is
the end code's own-mode frequency at vmid less 4.00 GHz, and its margin
the worst over the ends the search can reach.

| point | ready, en_vco (ns after en_bias) | outside the mode (ns) | window 0: code, count / own | window 1 | count error, most | rail at window 0 | end code (ends) | landing, margin (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ff −40 °C 1.89 V, before | – | 1130 (16.2 GHz) | 8: 102 / 63.55 | 12: 81 / 60.04 | – | −72.4 % | 12 | −247.4, −191.3 | 4062 |
| ff −40 °C 1.89 V | 94, 134 | 0 | 8: 63 / 63.55 | 4: 68 / 67.82 | 0.053 | +0.10 % | 7 (2) | +34.1, +29.4 | 4298 |
| ff 27 °C 1.89 V | 81, 118 | 0 | 8: 63 / 63.70 | 4: 68 / 67.98 | 0.037 | −0.44 % | 7 (2) | +43.7, +19.8 | 5273 |
| ff 125 °C 1.89 V | 74, 118 | 0 | 8: 64 / 64.00 | 12: 60 / 60.47 | 0.053 | −0.15 % | 8 (1) | +0.2, +62.3 | 4612 |
| tt 27 °C 1.80 V | 118, 150 | 0 | 8: 61 / 61.21 | 4: 66 / 65.57 | 0.086 | −0.53 % | 5 (1) | +22.9, +46.0 | 4112 |
| tt 125 °C 1.80 V | 104, 150 | 0 | 8: 62 / 61.53 | 4: 66 / 65.91 | 0.082 | −0.43 % | 5 (2) | +43.8, +25.2 | 3759 |
| ss 27 °C 1.71 V | 170, 214 | 0 | 8: 59 / 58.89 | 4: 64 / 63.27 | 0.113 | −0.21 % | 4 (1) | −45.4, +24.4 | 3787 |
| ss 125 °C 1.71 V | 148, 182 | 0 | 8: 59 / 59.24 | 4: 63 / 63.62 | 0.115 | −0.89 % | 3 (2) | +50.4, +24.4 | 3595 |

Every row run after the precharge holds: no time outside the tank mode,
every count within 0.12 of its own mode against half a count, and every
end the search can reach inside its bound, by 19.8 MHz or more. Not run
to the end on this tree: ss and tt at −40 °C and the supply's other end
at −40 °C (tt 1.71 and 1.89 V, ss 1.89 V, ff 1.71 V). Six at once on
8 cores at 511581f, each ran past the bench's then 120-minute time-out in
its first run; they stay open in signoff/pending (startup_cold_points).

The figure `startup_ff.png` (doc/plot_startup.py, from the ff −40 °C runs
before and after the precharge, bench at 10c5d30, cells of cbc668c and
6a7d124) shows L1's tap and the gate coil's
crossing rate from reset.
