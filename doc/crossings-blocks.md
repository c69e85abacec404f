# Blocks at the crossings of the ranges

The block decks were run once at each crossing of the specification's
ranges with `signoff sim benches/crossings.toml BENCH --corner X`, on the
schematics of commit 6c8dd08 with junction areas and wire loads, and every
block fed by olas_bias. The crossings file of commit 6bf3839 was used, the
first to hold loop_behav. The crossing tt of that file is the tt corner of
Olas blocks and was not run again. The budgets are those of Olas blocks.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ff_rc_high | ff | 1.89 V | −40 °C | high |
| ss_rc_low | ss | 1.71 V | 125 °C | low |

Every block worked at every crossing except the output buffer of those
cells at ss_cold, which the buffer now in place meets (Output buffer
below). The misses are the divider's delay at ss_cold and ss_rc_low, the
pump's static offset at ss_cold, ff_rc_high and ss_rc_low, and the bias's
wait after a supply ramp at all four. None is mended here. Each has its
note and its key in `signoff/pending`:

| key | figure | crossing |
|---|---|---|
| divider_delay_ss_cold | 0.661 ns (≤ 0.6 ns) | ss_cold |
| divider_delay_ss_rc_low | 0.618 ns (≤ 0.6 ns) | ss_rc_low |
| cp_offset_ss_cold | 31.3 ps (≤ 10 ps) | ss_cold |
| cp_offset_ff_rc_high | 14.8 ps (≤ 10 ps) | ff_rc_high |
| cp_offset_ss_rc_low | −19.0 ps (≤ 10 ps) | ss_rc_low |
| dr8_ready_on_supply_ramp | ready 2.8–6.1 µs after a ramp (≤ 400 ns) | all four |

## Bias

`signoff sim benches/crossings.toml bias --corner X`

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | budget |
|---|---|---|---|---|---|
| ready after en | 203 ns | 85 ns | 161 ns | 97 ns | ≤ 400 ns |
| ready after the 2 % settling | +81 ns | +31 ns | +69 ns | +37 ns | ≥ 0 |
| ready after a 1 µs / 20 µs ramp | 6.13 / 4.54 µs | 4.39 / 2.83 µs | 5.81 / 4.27 µs | 4.74 / 3.16 µs | ≤ 400 ns |
| Icp·R, against 1.341 V at tt | 1.268 V (−5.5 %) | 1.271 V (−5.2 %) | 1.418 V (+5.7 %) | 1.266 V (−5.6 %) | ±10 % |
| own power | 0.19 mW | 0.38 mW | 0.21 mW | 0.35 mW | |
| iref, icml, ibuf, ivco, µA | 17.2, 44.9, 43.5, 86.7 | 20.8, 53.8, 52.4, 103.6 | 18.9, 47.3, 46.0, 94.5 | 21.0, 56.0, 54.4, 105.4 | |
| vmid | 0.853 V | 0.857 V | 0.947 V | 0.854 V | |
| filter R | 10.55 kΩ | 8.75 kΩ | 10.71 kΩ | 8.62 kΩ | |
| CPU | 89 s | 84 s | 85 s | 110 s | |

Supply current with en low is 2.3 µA at ff_hot_low and under 0.1 µA at
the other three.

## Divider

`signoff sim benches/crossings.toml divider --corner X`

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | budget |
|---|---|---|---|---|---|
| ratio at 4.0 / 4.6 GHz | 32 / 32 | 32 / 32 | 32 / 32 | 32 / 32 | 32 |
| first TSPC stage at 2.6 GHz | 2 | 2 | 2 | 2 | 2 |
| delay at 4.0 GHz | 0.661 ns | 0.451 ns | 0.380 ns | 0.618 ns | ≤ 0.6 ns |
| CML power | 2.05 mW | 2.49 mW | 2.45 mW | 2.53 mW | ≤ 3 mW |
| converter and TSPC power | 0.88 mW | 1.18 mW | 1.40 mW | 1.02 mW | |
| icml | 44.7 µA | 53.7 µA | 47.3 µA | 55.8 µA | |
| first fb edge after en | 21.4 ns | 17.7 ns | 15.6 ns | 19.1 ns | |
| CPU | 267 s | 240 s | 270 s | 275 s | |

The delay at 4.6 GHz is within 2 ps of the 4.0 GHz figure at each
crossing. The stage delays are in the note on the divider's delay. A
faster divider with an AC-coupled converter met the delay at every
crossing (0.249–0.434 ns) and was withdrawn, because its delay drifts for
hundreds of ns after it starts (same note).

## Pump and PFD

`signoff sim benches/crossings.toml pfd_cp --corner X`

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | budget |
|---|---|---|---|---|---|
| reset pulse, shortest / longest rail | 0.506 / 0.550 ns | 0.358 / 0.401 ns | 0.281 / 0.317 ns | 0.520 / 0.597 ns | 0.25 to 0.6 ns |
| Icp at code 6 | 121.0 µA | 145.9 µA | 132.8 µA | 147.9 µA | |
| Icp·R (pump bench), against 1.349 V at tt | 1.276 V (−5.4 %) | 1.277 V (−5.3 %) | 1.423 V (+5.5 %) | 1.274 V (−5.5 %) | ±10 % |
| mismatch, worst level | 0.22 % | 0.70 % | 0.27 % | 1.25 % | ≤ 2 % |
| static offset at 0.4 V / vmid / vdd − 0.4 V | 16.2 / 26.2 / 31.3 ps | −8.5 / 2.3 / −2.8 ps | 6.9 / 14.8 / 6.3 ps | −19.0 / 5.3 / −5.8 ps | ≤ 10 ps |
| hold output resistance | 309 Ω | 136 Ω | 86 Ω | 241 Ω | ≤ 500 Ω |
| leakage enabled, idle | 0.003 nA | 0.13 nA | 0.004 nA | 0.29 nA | ≤ 10 nA |
| leakage with en low | 0.003 nA | 313 nA | 0.05 nA | 7.6 nA | |
| PFD and pump power | 0.57 mW | 0.71 mW | 0.71 mW | 0.71 mW | |
| CPU | 344 s | 315 s | 381 s | 299 s | |

The offset misses are in the note on the static offset over vctrl. With
en low the pump leaks 313 nA at ff_hot_low. No budget covers it, because
the pump is enabled whenever the loop runs.

## Output buffer

`signoff sim benches/crossings.toml outbuf --corner X`

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | budget |
|---|---|---|---|---|---|
| duty clkp / clkn at 4.00 GHz | not measured (run failed) | 50.6 / 50.6 % | 50.6 / 50.6 % | 49.8 / 49.8 % | 50 ± 3 % |
| duty clkp / clkn at 3.84 GHz | 29.5 / 41.3 % | 50.6 / 50.6 % | 50.6 / 50.6 % | 49.8 / 49.8 % | 50 ± 3 % |
| rise / fall at 4.00 GHz | 245 / 260 ps | 38.6 / 39.9 ps | 33.2 / 29.2 ps | 51.3 / 52.4 ps | |
| power at 4.00 GHz | 5.9 mW | 14.07 mW | 16.34 mW | 11.62 mW | |
| ibuf | 43.5 µA | 52.4 µA | 46.0 µA | 54.4 µA | |
| duty loop drift over the last 10 ns | 52 mV | 0.0 mV | 0.0 mV | 0.2 mV | |
| CPU | 257 s | 245 s | 246 s | 280 s | |

At ss_cold clkp crosses vdd/2 fewer than six times in the 5 ns window at
4.00 GHz, so the duty measurement fails and signoff counts the run as failed.
The buffer no longer toggles once a cycle there. Cause and proposed fix
are in the note on the chain at ss, −40 °C.

The mended cell of b4efbbe (a wider lvt pfet in S1, faster self-bias, a
zero in the duty loop) is now in place. ss_cold is the point that the
outbuf bench's rows judge at ss −40 °C, because the configuration runs ss
with high passives at every temperature. There
(`signoff sim signoff/olas.toml outbuf --corner ss --at temp=-40` at
55bf59c, into the ADC pins' route) no edge is missed at either frequency
and the worst cycle's duty is 46.68 % (Olas blocks, Output buffer). The
other three crossings were not run on this cell with the present bench.
Hand runs with the earlier deck gave 49.3–50.7 % there (note on the chain
at ss, −40 °C). The crossings file still names `benches/outbuf.sp` as a
plain deck, so its runs count no edge and read no duty until its entry
names the command bench (`python3 benches/outbuf.py`).

## Behavioural loop with the filter cell

`signoff sim benches/crossings.toml loop_behav --corner X`

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | budget |
|---|---|---|---|---|---|
| lock error from the settled value | 0.43 ps | 0.17 ps | 0.43 ps | 0.16 ps | ≤ 5 ps |
| unpaired ref edges | 0 | 0 | 0 | 0 | 0 |
| settled offset | 3.03 ps | 0.62 ps | 3.10 ps | 0.56 ps | |
| settling within 5 ps after the 0.5 ns step | 1.36 µs | 1.23 µs | 1.35 µs | 1.23 µs | |
| overshoot past the settled value | 7.8 % | 12.6 % | 7.6 % | 12.9 % | |
| CPU | 178 s | 192 s | 226 s | 239 s | |

Only the filter follows the crossing in this deck. The high-R crossings
settle like ss and the low-R crossings like ff.
