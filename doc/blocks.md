# Olas blocks

Each analog block of the loop is held to its own budget, which splits the
specification's limits between the blocks. The budgets are stated once, in the table below, for the
benches and notes to cite. No row of the specification reads these
figures, but the output buffer's bench also gives the rows adc_clock and
adc_clock_duty. They come from the block benches, bias, divider, pfd_cp,
outbuf and loop_behav of `signoff/olas.toml`. The VCO's figures are in VCO
and in VCO at the crossings of the ranges.

## Budgets

A budget holds at every corner, temperature and crossing unless the table
says at tt. The power budgets at tt split the 32 mW of the power row between the
blocks.

| block | figure (bench) | budget |
|---|---|---|
| bias | ready after en (bias.ready_ns) | ≤ 400 ns |
| bias | ready only once iref, ivco, icml and ibuf are within 2 % of final (bias.ready_margin_ns) | ≥ 0 |
| bias | ready after a supply ramp of 1 µs and of 20 µs with en tied to the supply, from the ramp's end (bias.ramp1_ready_ns, ramp20_ready_ns) | ≤ 400 ns, and after the currents settle (ramp1_margin_ns, ramp20_margin_ns ≥ 0) |
| bias | Icp·R at code 6, 7 × iref × the filter's R (bias.icp_r_v, pfd_cp.icp_r_v) | within ±10 % of tt |
| bias | own power, without the currents it hands out (bias.bias_mw) | ≤ 0.7 mW at tt |
| divider | ratio from 0.3 V differential peak at 4.0 and 4.6 GHz (divider.div_ratio, div_ratio_46) | 32 exactly |
| divider | first TSPC stage from a kit-inverter clock at 2.6 GHz (divider.tspc_ratio_26) | 2 exactly |
| divider | input to fb delay (divider.delay_ns, delay_ns_46) | ≤ 0.6 ns |
| divider | CML divide-by-2 power (divider.cml_mw, cml_mw_46) | ≤ 3 mW at every point |
| divider | converter and TSPC power, with fb's load (divider.digital_mw) | ≤ 1.5 mW at tt |
| PFD | reset pulse seen by the pump, both rails (pfd_cp.pfd_ton_min_ns, pfd_ton_ns) | 0.25 to 0.6 ns |
| pump | Icp at code 6 (pfd_cp.icp_mid_ua) | 20 µA × (code + 1), Icp·R as above |
| pump | up/dn mismatch at out 0.4 V, vmid, vdd − 0.4 V (pfd_cp.mismatch_pct) | ≤ 2 %, 3σ with device mismatch |
| pump | static offset at the same three levels (pfd_cp.offset_max_ps) | ≤ 10 ps (design value) |
| pump | hold driver output resistance on out and c1 (pfd_cp.hold_rout_ohm) | ≤ 500 Ω |
| pump | leakage into out while enabled and idle (pfd_cp.leak_idle_na) | ≤ 10 nA |
| PFD and pump | power at vmid in lock (pfd_cp.pfdcp_power_mw) | ≤ 1 mW at tt |
| output buffer | duty of every cycle at both ADC pins, 4.00 and 3.84 GHz (outbuf.duty_lo_pct_400, duty_hi_pct_400, duty_lo_pct_384, duty_hi_pct_384) | 50 ± 3 % |
| output buffer | 20–80 % edges at the ADC pins through the route (outbuf.rise_ps_400, fall_ps_400, rise_ps_384, fall_ps_384) | ≤ 40 ps at tt |
| output buffer | power at 4.00 GHz (outbuf.outbuf_mw) | ≤ 13 mW at tt |
| output buffer | additive jitter, estimated as noise over slew (outbuf.jitter_fs) | ≤ 50 fs |
| PFD and pump | linear range of the net charge against the ref-fb phase (pfd_cp.linear_range_rad) | ±2π |
| behavioural loop with the filter cell | distance from the settled offset over the last 20 cycles (loop_behav.lock_err_ps) | ≤ 5 ps |
| behavioural loop with the filter cell | ref edges without an fb edge within half a period (loop_behav.n_unpaired) | 0 |

Every transistor bench feeds its block through a real source impedance
with real edges, takes its currents from olas_bias, and loads the block
with its next stage.
The PFD's linear range and the buffer's additive jitter are measured
(pfd_cp and outbuf benches) and both miss.

## Runs

Each bench was run once a corner with `signoff sim signoff/olas.toml BENCH
--corner C`, on the schematics of commit 6c8dd08 with junction areas and
wire loads. CPU is user plus system time of the whole command, in seconds.
The crossings of the same cells are in Blocks at the crossings of the
ranges.

| bench | tt | ss | ff |
|---|---|---|---|
| bias | 61 | 67 | 65 |
| divider | 198 | 174 | 211 |
| pfd_cp | 267 | 282 | 339 |
| loop_behav | 158 | 140 | 156 |

## Bias

| figure | tt | ss | ff | budget | holds |
|---|---|---|---|---|---|
| ready after en | 118 ns | 149 ns | 93 ns | ≤ 400 ns | yes |
| ready after the 2 % settling | +48 ns | +67 ns | +35 ns | ≥ 0 | yes |
| ready after a 1 µs ramp | 5.19 µs | 7.63 µs | 3.54 µs | ≤ 400 ns | no |
| ready after a 20 µs ramp | 3.66 µs | 5.70 µs | 2.34 µs | ≤ 400 ns | no |
| supply when ready rises on a ramp | 100 % | 100 % | 100 % | after settling | yes |
| Icp·R (bias bench) | 1.341 V | 1.271 V (−5.2 %) | 1.412 V (+5.3 %) | ±10 % of tt | yes |
| own power | 0.27 mW | 0.23 mW | 0.31 mW | ≤ 0.7 mW at tt | yes |
| iref, icml, ibuf, ivco | 19.9, 51.6, 50.2, 100.0 µA | 15.8, 43.0, 41.8, 79.4 µA | 25.1, 62.2, 60.5, 125.6 µA | | |
| vmid, vint_b, vint_c | 0.900, 1.100, 0.800 V | 0.856, 1.045, 0.760 V | 0.946, 1.155, 0.840 V | | |

On a supply ramp ready waits for the currents, but then the ramp detector
holds it for 2.3 to 7.6 µs more (note on the ready wait after a supply
ramp).

## Divider

| figure | tt | ss | ff | budget | holds |
|---|---|---|---|---|---|
| ratio at 4.0 / 4.6 GHz | 32 / 32 | 32 / 32 | 32 / 32 | 32 | yes |
| first TSPC stage at 2.6 GHz | 2 | 2 | 2 | 2 | yes |
| delay at 4.0 / 4.6 GHz | 0.484 / 0.486 ns | 0.641 / 0.640 ns | 0.366 / 0.368 ns | ≤ 0.6 ns | no at ss |
| CML power | 2.53 mW | 2.02 mW | 3.17 mW | ≤ 3 mW | no at ff |
| converter and TSPC power at 4.0 GHz | 1.17 mW | 1.02 mW | 1.41 mW | ≤ 1.5 mW at tt | yes |
| icml from the bias | 51.5 µA | 42.9 µA | 62.1 µA | | |
| fb duty | 51.2 % | 51.7 % | 50.9 % | any | |
| first fb edge after en | 17.7 ns | 24.7 ns | 11.8 ns | | |
| input capacitance a side | 31.2 fF | 31.8 fF | 30.2 fF | | |
| supply current with en low | 489 µA | 381 µA | 845 µA | | |

The misses are in the notes on the divider's delay and on its CML power at
ff. The converter has no enable, so the
divider draws 0.4 to 0.8 mA with en low. No budget covers that current.

A faster divider (AC-coupled converter, 12 tail units a latch) met the delay
and the CML power at every corner and crossing and was withdrawn after the
whole loop missed loop_lock on it (note on the divider's delay).

## Pump and PFD

| figure | tt | ss | ff | budget | holds |
|---|---|---|---|---|---|
| reset pulse, shortest / longest rail | 0.372 / 0.425 ns | 0.520 / 0.597 ns | 0.281 / 0.317 ns | 0.25 to 0.6 ns | yes |
| Icp at code 6 | 140.4 µA | 111.3 µA | 176.5 µA | | |
| Icp at code 0 / 15 | 20.1 / 320.8 µA | 15.9 / 254.4 µA | 25.2 / 403.4 µA | | |
| Icp·R (pump bench) | 1.349 V | 1.280 V (−5.1 %) | 1.417 V (+5.1 %) | ±10 % of tt | yes |
| mismatch, worst level | 0.37 % | 0.49 % | 0.38 % | ≤ 2 % | yes (nominal) |
| static offset at 0.4 V / vmid / vdd − 0.4 V | 0.1 / 6.2 / −2.8 ps | −9.8 / 5.0 / −10.0 ps | 5.4 / 14.0 / 7.8 ps | ≤ 10 ps | no at ss and ff |
| hold output resistance | 151 Ω | 248 Ω | 84 Ω | ≤ 500 Ω | yes |
| hold settling from 0 V to within 5 mV of vmid | 98 ns | 146 ns | 65 ns | | |
| leakage enabled, idle | 0.003 nA | 0.29 nA | 0.004 nA | ≤ 10 nA | yes |
| leakage with en low | 0.30 nA | 7.5 nA | 0.05 nA | | |
| PFD and pump power | 0.71 mW | 0.55 mW | 0.93 mW | ≤ 1 mW at tt | yes |
| dump node excursion in a 4 ns pulse at code 15, 0.4 V / vdd − 0.4 V | 190 / 178 mV | 179 / 176 mV | 199 / 184 mV | | |

The ss offset misses by 0.03 ps. The offset over vctrl is in the
note on the static offset over vctrl.

### Mismatch samples

`signoff sim signoff/olas.toml pfd_cp --corner tt --samples 10 -j 2`, the
kit's device mismatch with fixed seeds 1 to 10, same cells (3749 CPU
seconds for the ten). The 3σ figure is the mean's magnitude plus three
standard deviations of the signed value at each level.

| figure | 0.4 V | vmid | vdd − 0.4 V | budget | holds |
|---|---|---|---|---|---|
| mismatch, mean | −0.25 % | −0.47 % | −0.78 % | | |
| mismatch, σ | 0.37 % | 0.38 % | 0.40 % | | |
| mismatch, 3σ | 1.37 % | 1.60 % | 1.97 % | ≤ 2 % | yes |
| mismatch, worst sample | −1.11 % | −1.34 % | −1.73 % | | |
| static offset, worst sample | −23.8 ps | −15.4 ps | +45.9 ps | ≤ 10 ps | no |
| static offset, σ | 20.5 ps | 10.0 ps | 30.5 ps | | |

The 3σ mismatch holds with 0.03 % to spare, which ten samples cannot
resolve. Nine of the ten samples have a static offset over 10 ps (6.96 to
45.9 ps). The current mismatch alone accounts for 1.7 % × 0.42 ns ≈ 7 ps,
so most of the spread is in the timing of the reset and the switches. Over
the samples Icp at code 6 runs 134.8 to 151.6 µA (σ 4.0 %) and t_on 0.34 to
0.45 ns.

## Output buffer

The outbuf bench (`python3 benches/outbuf.py`) drives the buffer from the
tank at the VCO's least swing, 0.35 V peak a side (0.7 V differential
peak), on L1's tap level of 0.68 vdd. Each side comes through the tank's
impedance: 150 Ω (class B gives about 0.2 V differential peak a mA of
core current) in parallel with half of L1 and the capacitance that tunes
it to the run's frequency. The buffer takes ibuf from olas_bias and drives
the ADC's clock pins through the route estimate olas_adc_pins
(`benches/adc_pins.spice`): 600 µm of metal4, 1 µm wide, a side, in four
π sections with the kit's typical figures (47 mΩ/sq, 8.42 aF/µm² and
36.68 aF/µm an edge, so 28.2 Ω and 49.1 fF), ending in the ADC's 150 fF.
The length gives the architecture's 50 fF of route. The loop, vco and pn
benches can load the buffer with the same subcircuit.

One ngspice process a point runs 120 ns at 4.00 GHz, then retunes the
sources and the tank and runs 120 ns at 3.84 GHz. Both runs start from
the operating point, where the bias is already ready (ready_ns 0, ibuf
constant over the run). The figures are read over the last 40 ns and one
period of each run (about 80 to 120 ns):

- missed_edges (row adc_clock) counts the periods of a clock at the run's
  frequency that hold no rising edge at a pin. An edge must pass 20 % and
  80 % of vdd, so a runt is no edge. The periods are placed half a period
  from the edges' mean phase, so an edge that wanders by less than that
  keeps its own period. The tank input is counted the same way (±0.1 V
  differential), and the bench fails when it misses an edge.
- duty_dev_pct (row adc_clock_duty) is the largest distance from 50 % of
  any single cycle's duty at either pin, both frequencies, at vdd/2. A pin
  without a whole cycle reads its share of time above vdd/2.

The measurements have their tests in `tests/test_outbuf_clock.py` (a
silent and a short input fail, a duty swinging 45–58 % over 20 ns reads
8.0 %, one and two dropped pulses read 1 and 2) and the route's load and
delay in `tests/test_outbuf_pins.py`.

All figures below are from `signoff sim signoff/olas.toml outbuf --corner
C --at temp=T` at commit 55bf59c (schematic with junction areas and wire
loads, each corner's supply and passives as the configuration sets them),
two points at a time on a machine shared with other benches.

| point | missed edges 4.00 / 3.84 GHz | duty, worst cycles 4.00 GHz | duty, worst cycles 3.84 GHz | duty_dev_pct | rise / fall at the pins, 4.00 GHz | rise / fall at the driver | power 4.00 / 3.84 GHz | jitter estimate (pre-amplifier, S1) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 0 / 0 | 49.17–49.34 % | 49.22–49.38 % | 0.83 | 43.0 / 35.0 ps | 42.3 / 34.2 ps | 13.88 / 13.53 mW | 135 fs (63, 119) | 171 |
| tt 27 °C | 0 / 0 | 49.60–49.76 % | 49.62–49.78 % | 0.40 | 42.7 / 38.4 ps | 42.0 / 37.6 ps | 14.25 / 13.90 mW | 152 fs (72, 133) | 159 |
| tt 125 °C | 0 / 0 | 50.33–50.44 % | 50.32–50.43 % | 0.44 | 43.5 / 44.5 ps | 42.8 / 43.8 ps | 14.77 / 14.44 mW | 180 fs (87, 157) | 180 |
| ss −40 °C | 0 / 0 | 46.82–47.64 % | 46.68–47.51 % | 3.32 | 55.0 / 44.9 ps | 54.4 / 44.2 ps | 10.32 / 10.43 mW | 237 fs (70, 226) | 121 |
| ss 27 °C | 0 / 0 | 48.00–48.33 % | 48.04–48.39 % | 2.00 | 52.4 / 46.3 ps | 51.8 / 45.6 ps | 10.94 / 10.90 mW | 251 fs (82, 238) | 157 |
| ss 125 °C | 0 / 0 | 49.32–49.51 % | 49.34–49.54 % | 0.68 | 52.5 / 53.0 ps | 51.8 / 52.3 ps | 11.40 / 11.31 mW | 269 fs (99, 250) | 154 |
| ff −40 °C | 0 / 0 | 50.16–50.23 % | 50.15–50.23 % | 0.23 | 36.2 / 30.7 ps | 35.3 / 29.9 ps | 17.05 / 16.56 mW | 90 fs (53, 73) | 132 |
| ff 27 °C | 0 / 0 | 50.49–50.58 % | 50.47–50.56 % | 0.58 | 36.7 / 33.6 ps | 35.7 / 32.8 ps | 17.64 / 17.15 mW | 106 fs (62, 86) | 134 |
| ff 125 °C | 0 / 0 | 51.15–51.22 % | 51.10–51.17 % | 1.22 | 38.1 / 38.9 ps | 37.2 / 38.1 ps | 18.48 / 18.00 mW | 132 fs (76, 108) | 154 |

Both rows hold at the nine points: no edge is missed, and the worst cycle
is 3.32 points from 50 % (ss −40 °C, 3.84 GHz) against 5. The edges are
the slowest of the window at either pin. Across the points the input
reaches the buffer at 0.694–0.695 V differential peak, its capacitance is
7.50–7.96 fF a side, ibuf is 41.8–60.5 µA, and vc moves under 0.9 mV over
the last 10 ns. With en low the buffer draws 42.1–73.1 µA, mostly the bias
current through its mirror's diode, with 15 µA of leakage at ff 125 °C.

At ss −40 °C the duty is still rising when the window opens: 45.6 % at
60–70 ns, 46.9 % at 80–90 ns and 47.5 % at 110–120 ns at 3.84 GHz (cycle
means at clkp's pin, the same run). The buffer starts from the no-signal
point there, and its settling has a time constant of about 18 ns. A 200 ns
hand run of the bench's deck at that point and frequency reads
47.63–47.65 % from 160 to 200 ns, so the settled duty is inside the ±3 %
budget, but the bench's worst cycle, 46.68 %, is 0.32 points outside it
(pending outbuf_duty_ss_cold). Runs of 160 ns would judge from 120 ns, at
about a third more CPU a point. The figures of this point
are exactly those of the same bench on the cell before its text was
restyled, which confirms that only comments changed.

The route costs the edge budget at tt. On a lumped 200 fF the driver's
rise is 39.7 ps; through the route it is 42.0 ps, and 42.7 ps at the pin
(pending outbuf_edge_rate, note on the buffer's edges through the route).
The power misses its budget by 1.25 mW at tt (note on the buffer's power),
and the jitter estimate misses by a factor of 2 to 5, mostly from S1 (note
on the additive jitter).

The first cut of this cell (665f22a) stopped at ss −40 °C with high
passives, and the mended cell was withdrawn once because of a race in the
loop bench's run B (the design review, R-21 and R-23; note on the chain at
ss, −40 °C). The cell of b4efbbe is now in place, with its devices
unchanged.

## Behavioural loop with the filter cell

The loop_behav deck closes the behavioural VCO, divider, PFD and pump
around olas_lpf, so only the filter follows the corner.

| figure | tt | ss | ff | budget | holds |
|---|---|---|---|---|---|
| filter R (bias bench) | 9.61 kΩ | 11.50 kΩ | 8.03 kΩ | | |
| lock error from the settled value | 0.33 ps | 0.42 ps | 0.10 ps | ≤ 5 ps | yes |
| unpaired ref edges | 0 | 0 | 0 | 0 | yes |
| settled offset | 1.75 ps | 3.37 ps | 0.27 ps | | |
| settling within 5 ps after the 0.5 ns step | 1.33 µs | 1.34 µs | 1.19 µs | | |
| overshoot past the settled value | 10.0 % | 6.7 % | 14.2 % | | |

## Misses

| key | figure | point | run |
|---|---|---|---|
| divider_delay_ss | 0.641 ns (≤ 0.6 ns) | ss | divider, ss |
| divider_cml_power_ff | 3.17 mW (≤ 3 mW) | ff | divider, ff |
| cp_offset_vs_vctrl | 10.03 and 13.97 ps (≤ 10 ps) | ss, ff | pfd_cp, ss and ff |
| cp_offset_mismatch | 6.96 to 45.9 ps over 10 samples, 9 over 10 ps | tt, mismatch | pfd_cp, tt, 10 samples |
| outbuf_power | 14.25 mW (≤ 13 mW) | tt 27 °C | outbuf, tt 27 °C |
| outbuf_additive_jitter | 90–269 fs estimated (≤ 50 fs) | every point | outbuf, 9 points |
| outbuf_edge_rate | 42.7 ps rise at the ADC pins (≤ 40 ps) | tt 27 °C | outbuf, tt 27 °C |
| outbuf_duty_ss_cold | worst cycle 46.68 % (50 ± 3 %) | ss −40 °C | outbuf, ss −40 °C |
| pfd_linear_range | ±5.65 rad at tt and ff, ±5.34 rad at ss (±2π) | tt, ss, ff | pfd_cp |
| dr8_ready_on_supply_ramp | ready 2.3–7.6 µs after a ramp (≤ 400 ns) | tt, ss, ff | bias, tt, ss and ff |

Each miss has its key in `signoff/pending`. The misses at the crossings are listed
in Blocks at the crossings of the ranges.
