# Loop model

The loop is an integer-N charge-pump PLL with N = 32, a tri-state PFD and a
second-order passive filter. The model in `model/olas_model.py` takes every
value it uses from the transistor blocks simulated at the same corner and
temperature (`benches/blocks.py`), and the model bench (`benches/model.py`,
bench `model`) prints the bandwidth, peaking, jitter and lock-time rows at
3.84 and 4.00 GHz. All its figures are model figures built on schematic
block simulations.

## Loop design

The open-loop gain is

    G(s) = (Icp / 2π) · Z(s) · 2π Kvco / (N s) · exp(−s T)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),   Cs = C1 C2 / (C1 + C2)
    T    = Tref / 2 + t_div

where the delay stands for the PFD's sampling (a zero-order hold's mean
delay) and the divider. The closed loop is H = G / (1 + G); the bandwidth is
where |H| falls through −3 dB above its peak.

| value | design | as drawn | measured by |
|---|---|---|---|
| Icp | 140 µA (code 6) | 20 µA units from the V/R reference | pump deck, up and dn at each lock point |
| R | 9.6 kΩ | res_high_po 1.41 × 40.5 µm | AC run of the filter at 1 MHz |
| C1 | 54 pF | 30 MIM plates of 30 × 30 µm | the same |
| C2 | 1.5 pF in all | 0.5 pF plate + 35 fF of wire and resistor + C(vctrl) | the same, plus the VCO's own load |
| Kvco | 300 MHz/V | varactors | VCO runs at lock ± 25 mV |
| t_div | ≤ 0.6 ns | divider | divider deck |

The loop crosses over near 2 MHz with the zero at 0.3 MHz and the pole near
11 MHz. The VCO's varactors load vctrl with 0.75 to 1.13 pF, so the C2 plate
was cut from 1.5 to 0.5 pF (see the note on the VCO's vctrl load); R and C1
keep their design values, because every point meets the rows with margin.
Peaking grows as Kvco falls: at ff −40 °C, where Kvco is lowest (213 MHz/V
at 3.84 GHz) and C1 is at its low corner, peaking reaches 2 dB only if Kvco
drops to about 150 MHz/V.

## Blocks measured at each point

The bench runs one ngspice process at a time, at the corner and
temperature that signoff sets, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. The tank is loaded by the CML divide-by-2 and its
converter as transistors, with the first TSPC stage's clock (6 fF) and the
output buffer's input (8 fF a side, the buffer cell's own figure) as
capacitors; a hand-run deck with the whole divider and buffer as
transistors (tt 27 °C, code 6, vctrl 0.9 V) ran 0.9 MHz faster.

| deck | what it gives |
|---|---|
| code table | every bank code at vmid: a kicked transient, 5 ps steps, the frequency counted from 2.5 to 5 ns |
| band search | `band_search` on the table as the logic runs it (windows from `rtl/olas_pkg.sv`): the code for each frequency and its landing |
| lock point | the chosen code at vmid moved by the frequency error: two runs at ± 25 mV give f and Kvco; each run then steps vctrl by 50 mV, and the charge that vctrl delivers over 10 ns, read at the tank's crossings, gives C(vctrl); the lock vctrl follows from f and Kvco |
| pump and filter | the pump with the real bias's iref and its output held at each lock vctrl: up, dn, leakage, and the output current noise with both on (`.noise` on a current sense); the PFD driving the pump with ref and fb aligned: the reset pulse t_on and the net charge a cycle; R, C1, C2 by AC |
| divider | the divider with the real bias driven by the tank's measured swing at 4.00 GHz through 200 Ω a side, fb on the PFD, a logic flop and 10 fF: the delay from the tank's edge to fb, walked back stage by stage, and the ratio |
| start-up | bias, pump in hold and filter from en: ready and the precharge of vctrl and c1; then the VCO from en at code 8 (the first trial), class B for VCO_WAIT cycles, class C, run 120 ns into the first count window; against the same VCO started in class C and read from 80 to 120 ns, the count error of the first window |
| VCO noise | `pnoise.estimate(effort="model")` at the 4.00 GHz lock point (impulse sensitivity and `.noise`, by the phase-noise bench's method) |

Kvco and C(vctrl) are the values at the loop's own frequencies. Kvco comes
from two operating points, so the varactor gates' 20 kΩ bias (16 ns) has
settled. C(vctrl) is read 10 ns after its step and still rises by about
5 % over the next 15 ns, so it is a little low; 0.1 pF more C2 moves
peaking by 0.01 dB.

## Noise

Every source is an output phase-noise spectrum at the VCO, integrated from
10 kHz to 60 MHz; jitter = sqrt(2 ∫ L df) / (2π f0). The sources add in
power.

| source | model | measured or assumed |
|---|---|---|
| VCO | the estimate's 1/f² and 1/f³ spectrum, times \|1/(1+G)\|² | transistor estimate at 4.00 GHz; at 3.84 GHz scaled by (3.84/4.00)² at the same offset, the tank's Q and swing taken as equal |
| pump | both-on output current noise S(f), gated by the reset pulse: Σ \|c_k\|² S(\|f − k fref\|) with c_k = d sinc(k d), d = t_on / Tref (so white noise scales by d, slow noise by d²), times (2π/Icp)² \|N H\|² | measured (`.noise` at each lock point, t_on from the PFD deck) |
| filter resistor | 4kTR in series with R, to vctrl through C1/(C1+C2)/(1 + sRCs), then Kvco/f and \|1/(1+G)\|² | R measured, T the corner's |
| reference | −150 dBc/Hz at 10 kHz falling 20 dB a decade to a −160 dBc/Hz floor, times \|N H\|² | assumed, for both references |
| divider | 100 fs rms white jitter on each fb edge: (2π fref)² · 2σ²/fref, times \|N H\|² | assumed: ngspice has no noise in a transient, and the divider's noise is not estimated here |
| output buffer | 50 fs rms white additive jitter on each edge at f0, not shaped by the loop | assumed (the buffer's budget) |

## Lock time

Lock time runs from reset release to the phase error staying within 5 ps
of its settled value:

    lock = ready + VCO_WAIT·Tref + search_cycles·Tref + 12·Tref + settling

ready is the start-up deck's; VCO_WAIT and the search's windows and gaps
are the logic's constants (`rtl/olas_pkg.sv`), 552 reference cycles for the
whole search; 12 reference cycles are allowed for the reset and ready
synchronisers and the sequencer's state changes, an assumption until the
logic exists. The hold precharge (vctrl and c1 within 5 mV) and the VCO's
class-B start must both be done before the first window opens; the bench
prints both.

Settling is simulated by the sampled-data loop with a tri-state PFD: the
filter and VCO state advance exactly between events, each divided edge is
found from the VCO's phase and delayed by t_div, an edge sets its output,
the second one sets both for t_on, and an edge during the reset is lost,
so cycle slips happen if the error is large. At CLOSE vctrl and C1 sit at
vmid, where the VCO runs off the target by the worst landing, half the
wider step to the neighbouring codes plus one count of the fine window
(31.25 MHz at 125 MHz); both signs and 16 starting phases are run and the
longest settling is kept. The settled offset is the loop's own, from the
pump's up and dn currents and t_on; every run must end on it, and a run
that does not after 4800 cycles is reported unsettled with its length as a
lower bound. Kvco is held at its lock value over the excursion.

## Results

Each point is its own run of bench `model`, `signoff sim
signoff/olas.toml model --corner C --at temp=T` (2026-12-22), on the
schematic cells as they stand in this tree; every figure is a model figure
and each pair is 3.84 / 4.00 GHz. The rows: bandwidth 1.5 to 4.5 MHz,
peaking ≤ 2 dB, jitter ≤ 1.5 ps (stretch 1.2 ps), lock ≤ 12 µs.

The ff −40 °C row comes from the bench's previous state (divider driven by
the VCO instead of a source, C(vctrl) read 12 ns after its step, start-up
run 20 ns longer), because the last run there stopped in the VCO noise
estimate, whose fm_tail term came out zero. Between the two states the
bandwidth, peaking and lock time moved by 0.1 % or less at the other seven
points; the jitter moved by up to 5 %, following changes in the VCO noise
estimate made in the meantime.

| point | bw 3.84 / 4.00 (MHz) | peaking (dB) | jitter (ps rms) | lock (µs) |
|---|---|---|---|---|
| tt −40 °C | 2.42 / 3.01 | 1.16 / 1.00 | 0.360 / 0.364 | 7.88 / 7.70 |
| tt 27 °C | 2.74 / 3.04 | 1.03 / 0.97 | 0.387 / 0.390 | 7.96 / 7.77 |
| tt 125 °C | 2.74 / 2.99 | 0.98 / 0.91 | 0.427 / 0.429 | 8.14 / 7.94 |
| ss −40 °C | 2.88 / 2.76 | 0.85 / 0.89 | 0.554 / 0.549 | 8.78 / 8.59 |
| ss 27 °C | 2.89 / 3.36 | 0.83 / 0.75 | 0.518 / 0.527 | 8.86 / 8.63 |
| ss 125 °C | 2.74 / 3.33 | 0.80 / 0.72 | 0.548 / 0.564 | 9.07 / 8.85 |
| ff −40 °C | 2.15 / 2.27 | 1.58 / 1.52 | 0.278 / 0.276 | 6.86 / 6.74 |
| ff 27 °C | 2.43 / 2.73 | 1.39 / 1.29 | 0.314 / 0.315 | 7.09 / 6.94 |
| ff 125 °C | 2.47 / 2.44 | 1.31 / 1.30 | 0.365 / 0.360 | 7.25 / 7.05 |

Jitter by source, fs rms (10 kHz to 60 MHz):

| point | vco | pump | filter_r | reference | divider | outbuf |
|---|---|---|---|---|---|---|
| tt −40 °C | 209 / 191 | 267 / 281 | 115 / 123 | 35 / 37 | 24 / 25 | 9 / 9 |
| tt 27 °C | 201 / 195 | 296 / 304 | 141 / 142 | 37 / 37 | 25 / 25 | 9 / 9 |
| tt 125 °C | 213 / 205 | 327 / 334 | 167 / 167 | 37 / 36 | 25 / 25 | 9 / 9 |
| ss −40 °C | 309 / 318 | 435 / 426 | 141 / 132 | 37 / 35 | 25 / 24 | 9 / 9 |
| ss 27 °C | 263 / 248 | 413 / 432 | 161 / 166 | 37 / 38 | 25 / 26 | 9 / 9 |
| ss 125 °C | 264 / 252 | 440 / 463 | 188 / 195 | 36 / 37 | 25 / 26 | 9 / 9 |
| ff −40 °C | 165 / 161 | 199 / 200 | 94 / 93 | 34 / 33 | 23 / 23 | 9 / 9 |
| ff 27 °C | 186 / 177 | 221 / 227 | 116 / 118 | 36 / 36 | 24 / 25 | 9 / 9 |
| ff 125 °C | 228 / 227 | 245 / 242 | 139 / 133 | 36 / 34 | 24 / 24 | 9 / 9 |

Parameters measured at each point (the pump at the 4.00 GHz lock point):

| point | codes 3.84 / 4.00 | vctrl at lock (V) | Kvco (MHz/V) | C(vctrl) (pF) | Icp (µA) | R (kΩ) | C1 (pF) | C2 plate (pF) | t_div (ns) | t_on (ns) | VCO at 1 MHz, 4.00 GHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 7 / 5 | 0.76 / 0.86 | 256 / 314 | 1.07 / 1.01 | 143.6 | 9.34 | 54.5 | 0.533 | 0.458 | 0.347 | -109.3 |
| tt 27 °C | 8 / 5 | 0.88 / 0.77 | 289 / 316 | 0.91 / 1.00 | 139.9 | 9.61 | 54.5 | 0.533 | 0.463 | 0.362 | -109.1 |
| tt 125 °C | 8 / 6 | 0.74 / 0.85 | 289 / 314 | 0.88 / 0.81 | 132.2 | 10.18 | 54.5 | 0.533 | 0.483 | 0.379 | -108.6 |
| ss −40 °C | 5 / 2 | 0.88 / 0.70 | 317 / 303 | 0.97 / 1.13 | 120.0 | 10.55 | 61.2 | 0.600 | 0.642 | 0.459 | -105.4 |
| ss 27 °C | 5 / 3 | 0.79 / 0.84 | 317 / 363 | 0.95 / 0.91 | 117.1 | 10.85 | 61.2 | 0.600 | 0.623 | 0.474 | -106.8 |
| ss 125 °C | 6 / 3 | 0.86 / 0.70 | 306 / 357 | 0.75 / 0.91 | 110.8 | 11.50 | 61.2 | 0.600 | 0.621 | 0.493 | -106.8 |
| ff −40 °C | 10 / 7 | 0.76 / 0.70 | 213 / 225 | 1.07 / 1.09 | 176.1 | 8.03 | 48.2 | 0.471 | 0.348 | 0.273 | -111.8 |
| ff 27 °C | 11 / 8 | 0.89 / 0.86 | 243 / 272 | 0.93 / 0.96 | 171.5 | 8.26 | 48.2 | 0.471 | 0.360 | 0.285 | -110.1 |
| ff 125 °C | 11 / 9 | 0.74 / 0.93 | 248 / 246 | 0.90 / 0.80 | 162.0 | 8.75 | 48.2 | 0.471 | 0.387 | 0.301 | -108.3 |

Landing, settling and start-up (the static offset is the net charge of the
second of two aligned cycles on the PFD and pump, over Icp):

| point | Icp·R (V) | landing 3.84 / 4.00 (MHz) | bound (MHz) | settling (µs) | ready (ns) | hold (ns) | VCO settled (ns) | first window (counts) | static offset (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 1.341 | +38.3 / +11.7 | 62.5 / 67.0 | 2.78 / 2.80 | 132 | 173 | 810 | -0.24 | -8.1 |
| tt 27 °C | 1.344 | +5.7 / +42.7 | 60.6 / 67.7 | 2.88 / 2.89 | 112 | 180 | 811 | -0.26 | -9.3 |
| tt 125 °C | 1.346 | +45.6 / +16.3 | 61.4 / 67.0 | 3.08 / 3.07 | 100 | 165 | 761 | -0.23 | -1.9 |
| ss −40 °C | 1.266 | -7.7 / +52.5 | 66.1 / 73.1 | 3.62 / 3.63 | 192 | 364 | 939 | -0.31 | -37.2 |
| ss 27 °C | 1.271 | +22.5 / +5.8 | 66.8 / 72.2 | 3.73 / 3.70 | 162 | 293 | 925 | -0.33 | -10.5 |
| ss 125 °C | 1.274 | -2.4 / +56.2 | 65.4 / 73.5 | 3.97 / 3.94 | 141 | 250 | 867 | -0.31 | -4.3 |
| ff −40 °C | 1.414 | +41.1 / +60.0 | 58.5 / 63.3 | 1.80 / 1.88 | 89 | 104 | 682 | -0.15 | -12.7 |
| ff 27 °C | 1.416 | +12.7 / +24.4 | 57.3 / 63.6 | 2.04 / 2.10 | 77 | 109 | 695 | -0.16 | -3.9 |
| ff 125 °C | 1.418 | +48.9 / +3.4 | 57.9 / 61.7 | 2.22 / 2.21 | 71 | 114 | 642 | -0.14 | -1.7 |

CPU seconds by stage (the VCO noise estimate is the phase-noise bench's
method; it took 38 to 93 s as it changed during these runs, and the bench's
own stages 87 to 118 s):

| point | code table | VCO points | pump and filter | divider | start-up | VCO noise | model | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 35 | 20 | 10 | 10 | 38 | 85 | 3 | 203 |
| tt 27 °C | 25 | 17 | 9 | 9 | 34 | 52 | 2 | 149 |
| tt 125 °C | 20 | 15 | 7 | 8 | 34 | 40 | 2 | 128 |
| ss −40 °C | 29 | 17 | 9 | 8 | 34 | 38 | 2 | 137 |
| ss 27 °C | 20 | 16 | 8 | 8 | 31 | 38 | 2 | 125 |
| ss 125 °C | 24 | 19 | 10 | 11 | 33 | 41 | 3 | 142 |
| ff −40 °C | 30 | 20 | 8 | 12 | 46 | 93 | 2 | 212 |
| ff 27 °C | 26 | 19 | 8 | 9 | 40 | 44 | 2 | 149 |
| ff 125 °C | 21 | 16 | 8 | 8 | 37 | 42 | 2 | 135 |

## What the model leaves out

- The VCO's noise at 3.84 GHz is scaled from the 4.00 GHz estimate.
- The divider's and the output buffer's jitter are assumptions.
- The PFD's own noise and the reference path's buffers are not in the
  budget.
- Kvco is constant over the settling excursion (up to 0.3 V from the lock
  point); the real f(vctrl) curve bends over that span.
- t_div and t_on are measured at 125 MHz and 4.00 GHz and used for both
  frequencies.
- The first window's count error is printed, not added to the landing.
  Its first 120 ns are counted from the start-up run's crossings and the
  rest is extrapolated from the run's last 40 ns. When those bins agree
  within 1 MHz they are taken as a constant error, otherwise as a decaying
  exponential, and a tail that swings fails the bench. The reference run
  settles within 1 MHz, but the varactor taps' 30 pF keep both runs
  drifting by a few tenths of a MHz per 100 ns, which is about
  0.01 count over the window.
- Frequencies are those of the trapezoidal rule at 5 ps steps (about
  0.13 % low, as in the vco bench and the transistor loop).

## Running it

`signoff sim signoff/olas.toml model --corner C` runs the three
temperatures of a corner; `--at temp=T` runs one. The unit tests are in
`tests/test_model.py` and `tests/test_blocks.py`. The fault
`tests/faults/lpf_c1_plates.patch` (C1 with 3 plates for 30) must fail the
peaking row. With the patch applied to a copy of the tree at commit
1c07edb, the bench at tt 27 °C measured C1 as 5.46 pF and gave peaking of
9.18 / 9.17 dB at a phase margin of 21°, so the peaking row fails. The
bandwidth (3.25 / 3.32 MHz), jitter and lock-time rows still pass, which is
why the fault is aimed at peaking.
