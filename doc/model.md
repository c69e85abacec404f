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
11 MHz. The VCO's varactors load vctrl with 1.06 to 1.34 pF at the lock
points, so the C2 plate was cut from 1.5 to 0.5 pF (see the note on the
VCO's vctrl load). R and C1 keep their design values. Peaking grows as
Kvco falls. The results below were measured before the VCO was read from
its settled state, when Kvco at lock read 174 to 297 MHz/V, a quarter to
two fifths low. Read from the settled state, Kvco at lock is 274 / 317
MHz/V at tt 27 °C and 318 / 356 MHz/V at ss 125 °C (runs at 674dd96); the
other points have not been rerun.

## Blocks measured at each point

The bench runs the code table first, then its other decks in two lanes
of one ngspice process each (the start-up deck, then the pump and the
divider; the lock points, then the VCO noise), at the corner and
temperature that signoff sets, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`. The tank is loaded by the CML divide-by-2 and its
converter as transistors, with the first TSPC stage's clock (6 fF) and the
output buffer's input (8 fF a side, the buffer cell's own figure) as
capacitors; a hand-run deck with the whole divider and buffer as
transistors (tt 27 °C, code 6, vctrl 0.9 V) ran 0.9 MHz faster.

| deck | what it gives |
|---|---|
| code table | an 80 ns run at code 8 and vmid gives the loops' settled state; then bank codes at vmid from that state, kicked near their settled swing, 5 ps steps, the frequency counted from 0.3 to 2.8 ns. The codes run in waves: code 8, then each time the codes that the search at either frequency can still ask for with floor or ceiling counts, then the neighbours that the landing bounds need |
| band search | `band_search` on the table as the logic runs it (windows from `rtl/olas_pkg.sv`): the code for each frequency with floor counts and its landing; `reachable_codes`: every code the search can land on with floor or ceiling counts (ties to the lower code) |
| lock point | the chosen code at vmid moved by the frequency error: two runs from the code table's settled state at ± 25 mV give f and Kvco, read from 20 to 30 ns after the kick (the two halves within 2 MHz); each run then steps vctrl by 50 mV, and the charge that vctrl delivers over 10 ns, read at the tank's crossings, gives C(vctrl); the lock vctrl follows from f and Kvco |
| pump and filter | the pump with the real bias's iref and its output held at each lock vctrl: up, dn, leakage, and the output current noise with both on (`.noise` on a current sense); the PFD driving the pump with ref and fb aligned: the reset pulse t_on and the net charge a cycle; with fb 200 ps late and early and the pump on the filter (C1 held, the VCO's C(vctrl) on vctrl): the charge per unit phase, the loop's Icp; R, C1, C2 by AC |
| divider | the divider with the real bias driven by the tank's measured swing at 4.00 GHz through 200 Ω a side, fb on the PFD, a logic flop and 10 fF: the delay from the tank's edge to fb, walked back stage by stage, and the ratio |
| start-up | every run from reset, en_bias at 1 ns with every other enable low. Bias, pump in hold and filter with the VCO off: ready and the precharge of vctrl and c1. The same deck with en_vco 4 reference cycles after ready, as the ready synchroniser times it, run 12 µs in steps the tank cannot oscillate in: L1's tap filter node (vgf) from reset. The VCO, the CML divide-by-2 and its converter from reset at the hold's vctrl, en_vco 4 cycles after ready, code 8 (the first trial), class B, class C and the first count window at 16 and 36 reference cycles after en_vco as the logic times them, run 100 ns into that window; against the same VCO in class C from the code table's settled state, kicked near its swing and read from 30 to 70 ns, the count error of the first window; that reference again with vgf started 50 mV low, the VCO's slope on its rail; fixed 20 ps steps for the VCO runs. The runs from reset start Newton from the first run's operating point |
| VCO noise | `pnoise.estimate(effort="model")` at the 4.00 GHz lock point (impulse sensitivity and `.noise`, by the phase-noise bench's method) |

Kvco and C(vctrl) are the values at the loop's own frequencies. A kick
leaves about 15 % more swing than the settled one, and the first 2.5 ns
after it read 0.24 % high at tt, so the lock points read from 20 ns on;
the code table keeps the short read and its bias (note
model-vco-point-settling). The pump's charge per unit phase is taken in
place of its DC current, because with pulses this short it follows what
holds the pump's output (note model-pump-phase-gain). C(vctrl) is read 10 ns after its step and still rises by about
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

    lock = ready + VCO_WAIT·Tref + search_cycles·Tref + 17·Tref + settling

ready is the start-up deck's; VCO_WAIT and the search's windows and gaps
are the logic's constants (`rtl/olas_pkg.sv`), 552 reference cycles for the
whole search. The 17 cycles are the logic's own: 13 from reset release to
en_bias (the reference enable's synchronisers, clk_half's reset and the
OFF state's count) and 4 from ready to en_vco (the ready synchroniser),
as the logic bench measures them; a ready that arrives between clk_half
edges adds up to 2 more. The sequencer and the search run on clk_half and
halve the package's constants, so class C comes 16 and the first window
36 reference cycles after en_vco, and the start-up deck follows them. The hold precharge (vctrl and c1 within 5 mV) and the VCO's
class-B start must both be done before the first window opens; the bench
prints both.

Settling is simulated by the sampled-data loop with a tri-state PFD: the
filter and VCO state advance exactly between events, each divided edge is
found from the VCO's phase and delayed by t_div, an edge sets its output,
the second one sets both for t_on, and an edge during the reset is lost,
so cycle slips happen if the error is large. At CLOSE vctrl and C1 sit at
vmid, where the VCO runs off the target by the worst landing, half the
wider step to the neighbouring codes plus one count of the fine window
(31.25 MHz at 125 MHz), the largest over the codes the search can reach; both signs and 16 starting phases are run and the
longest settling is kept. The settled offset is the loop's own, from the
pump's up and dn currents and t_on; every run must end on it, and a run
that does not after 4800 cycles is reported unsettled with its length as a
lower bound. Kvco is held at its lock value over the excursion.

L1's tap settles for microseconds after en_vco, through the filter that
takes the replica's noise off it, and the VCO runs off its settled
frequency by the start-up deck's slope times the filter node's distance
from its settled value, read from the rail run and extended past its
12 µs by its fitted time constant. The search sees that excess as a mean
over each window, so the reachable codes and the landing bound are taken
with it; at CLOSE what is left decays through the settling run as a
frequency the loop does not control.

## Results

`.ci/run` on a clean clone of 0338d5e ran the bench at the 9 points, with
the start-up from reset and the rail as it settles. Each pair is 3.84 /
4.00 GHz; every figure is a model figure built on schematic block
simulations. The reachable codes are those the search can land on with
floor or ceiling counts.

| point | codes | reachable | Kvco (MHz/V) | Icp per phase (µA) | bw (MHz) | peaking (dB) | jitter (ps rms) | lock (µs) |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 7 / 5 | 7, 8 / 5 | 263 / 316 | 142.4 | 2.51 / 3.05 | 1.17 / 1.02 | 0.370 / 0.356 | 7.93 / 7.75 |
| tt 27 °C | 7 / 5 | 7, 8 / 5, 6 | 267 / 320 | 135.7 | 2.50 / 3.03 | 1.15 / 1.00 | 0.366 / 0.367 | 8.00 / 7.81 |
| tt 125 °C | 8 / 5 | 8 / 5, 6 | 313 / 329 | 123.4 | 2.82 / 3.01 | 0.99 / 0.97 | 0.431 / 0.431 | 8.18 / 7.98 |
| ss −40 °C | 5 / 3 | 5, 6 / 3, 4 | 295 / 338 | 117.8 | 2.64 / 3.07 | 0.93 / 0.84 | 0.361 / 0.364 | 8.84 / 8.63 |
| ss 27 °C | 5 / 3 | 5, 6 / 3, 4 | 298 / 342 | 111.9 | 2.60 / 3.03 | 0.92 / 0.83 | 0.406 / 0.412 | 8.92 / 8.71 |
| ss 125 °C | 6 / 3 | 6 / 3, 4 | 322 / 354 | 101.7 | 2.68 / 3.03 | 0.83 / 0.80 | 0.483 / 0.491 | 9.12 / 8.91 |
| ff −40 °C | 10 / 7 | 10 / 7, 8 | 247 / 261 | 176.6 | 2.53 / 2.68 | 1.45 / 1.40 | 0.262 / 0.260 | 7.08 / 6.90 |
| ff 27 °C | 10 / 7 | 10, 11 / 7, 8 | 253 / 267 | 170.0 | 2.56 / 2.71 | 1.40 / 1.35 | 0.292 / 0.291 | 7.15 / 6.98 |
| ff 125 °C | 10 / 8 | 10, 11, 12 / 8 | 264 / 332 | 154.8 | 2.58 / 3.27 | 1.34 / 1.12 | 0.414 / 0.413 | 7.30 / 7.15 |

The rail in the same runs: the filter node's distance from its settled
value at en_vco and when the first window opens, the VCO's slope on it,
the fitted time constant of its tail, and what it adds to the 4.00 GHz
frequency as the first window's mean and at CLOSE.

| point | at en_vco (mV) | at window 0 (mV) | slope (MHz/V) | tau (µs) | window 0 (MHz) | at CLOSE (kHz) |
|---|---|---|---|---|---|---|
| tt −40 °C | −14.7 | −15.3 | 7.5 | 4.47 | −0.108 | −42.6 |
| tt 27 °C | −6.8 | −8.2 | 11.7 | 4.58 | −0.091 | −37.2 |
| tt 125 °C | −0.6 | −2.2 | 13.1 | 4.87 | −0.027 | −11.4 |
| ss −40 °C | −26.8 | −26.4 | 1.7 | 4.84 | −0.042 | −18.0 |
| ss 27 °C | −16.5 | −16.9 | 3.6 | 5.06 | −0.058 | −25.7 |
| ss 125 °C | −9.6 | −10.1 | 4.4 | 5.43 | −0.042 | −19.7 |
| ff −40 °C | −2.1 | −3.5 | 21.3 | 3.95 | −0.070 | −24.5 |
| ff 27 °C | +2.7 | +1.2 | 23.1 | 4.48 | +0.026 | +10.5 |
| ff 125 °C | −11.7 | −13.0 | 20.5 | 4.19 | −0.251 | −93.1 |

The sign-off rehearsal at 30e4771 (`.ci/run` on a clean clone) ran the
bench at every point on the settled-state VCO measurement. At tt 125 °C
the start-up's reference run of that tree failed the bench's own settling
check, so that point comes from `signoff sim` at 8d88608, where the
reference runs from rest again (note model-bench-cpu); only the figures
that run printed to its summary were kept. Each pair is 3.84 / 4.00 GHz,
and every figure is a model figure.

| point | commit | code | Kvco (MHz/V) | bw (MHz) | peaking (dB) | jitter (ps rms) | lock (µs) |
|---|---|---|---|---|---|---|---|
| tt −40 °C | 30e4771 | 7 / 5 | 266 / 304 | 2.57 / 2.97 | 1.15 / 1.04 | 0.337 / 0.329 | 7.90 / 7.71 |
| tt 27 °C | 30e4771 | 7 / 5 | 274 / 317 | 2.66 / 3.11 | 1.10 / 0.99 | 0.351 / 0.353 | 7.97 / 7.78 |
| tt 125 °C | 8d88608 | – | 317 / – | 3.11 / 3.33 | 0.93 / 0.91 | 0.412 / 0.412 | 8.14 / 7.94 |
| ss −40 °C | 30e4771 | 5 / 3 | 290 / 322 | 2.67 / 3.00 | 0.93 / 0.85 | 0.358 / 0.357 | 8.80 / 8.59 |
| ss 27 °C | 30e4771 | 5 / 3 | 300 / 337 | 2.78 / 3.16 | 0.88 / 0.81 | 0.393 / 0.397 | 8.88 / 8.67 |
| ss 125 °C | 30e4771 | 6 / 3 | 318 / 356 | 2.94 / 3.40 | 0.79 / 0.75 | 0.458 / 0.469 | 9.06 / 8.86 |
| ff −40 °C | 30e4771 | 10 / 7 | 252 / 264 | 2.58 / 2.71 | 1.42 / 1.39 | 0.262 / 0.260 | 7.05 / 6.87 |
| ff 27 °C | 30e4771 | 10 / 7 | 261 / 273 | 2.67 / 2.81 | 1.36 / 1.33 | 0.287 / 0.285 | 7.13 / 6.94 |
| ff 125 °C | 30e4771 | 10 / 8 | 274 / 334 | 2.82 / 3.46 | 1.26 / 1.08 | 0.387 / 0.389 | 7.30 / 7.13 |

The runs below are older.

Each point is its own run of bench `model`, `signoff sim
signoff/olas.toml model --corner C --at temp=T`, on the schematic cells as
they stand in this tree, at the commit given in the first table. These
runs predate the settled-state VCO measurement. At 674dd96 tt 27 °C gives
2.66 / 3.11 MHz, 1.10 / 0.99 dB, 0.347 / 0.349 ps and 7.97 / 7.78 µs at
codes 7 / 5, and ss 125 °C gives 2.94 / 3.40 MHz, 0.79 / 0.75 dB,
0.457 / 0.469 ps and 9.06 / 8.86 µs at codes 6 / 3. Every
figure is a model figure and each pair is 3.84 / 4.00 GHz. The rows:
bandwidth 1.5 to 4.5 MHz, peaking ≤ 2 dB, jitter ≤ 1.5 ps (stretch
1.2 ps), lock ≤ 12 µs.

Between those commits only the start-up deck's settled run, its VCO run
and its settling time, and the VCO noise estimate's handling of an FM
entry of zero sensitivity changed. The rows read neither, apart from
ready, which comes from the start-up deck's first run and did not change.
No FM entry came out zero at the points run before that handling existed.
It left out the core current (tail) at tt −40 °C and the rail at
ff −40 °C.

| point | commit | bw 3.84 / 4.00 (MHz) | peaking (dB) | jitter (ps rms) | lock (µs) |
|---|---|---|---|---|---|
| tt −40 °C | 1c07edb | 1.81 / 1.98 | 1.44 / 1.37 | 0.303 / 0.300 | 7.70 / 7.57 |
| tt 27 °C | 9c62fab | 2.04 / 2.15 | 1.29 / 1.26 | 0.317 / 0.316 | 7.88 / 7.71 |
| tt 125 °C | 47d8a4a | 2.31 / 2.42 | 1.14 / 1.09 | 0.454 / 0.445 | 8.12 / 7.93 |
| ss −40 °C | 47d8a4a | 1.97 / 2.07 | 1.11 / 1.09 | 0.327 / 0.330 | 8.77 / 8.58 |
| ss 27 °C | 2151150 | 2.28 / 2.29 | 0.99 / 0.98 | 0.397 / 0.389 | 8.88 / 8.67 |
| ss 125 °C | 9c62fab | 2.66 / 2.73 | 0.86 / 0.84 | 0.453 / 0.446 | 9.09 / 8.88 |
| ff −40 °C | 1c07edb | 1.79 / 1.94 | 1.83 / 1.74 | 0.302 / 0.293 | 7.18 / 6.49 |
| ff 27 °C | f51babb | 1.98 / 2.14 | 1.66 / 1.57 | 0.313 / 0.308 | 6.79 / 6.73 |
| ff 125 °C | 2151150 | 2.20 / 2.37 | 1.47 / 1.39 | 0.339 / 0.336 | 7.16 / 7.02 |

Jitter by source, fs rms (10 kHz to 60 MHz):

| point | vco | pump | filter_r | reference | divider | outbuf |
|---|---|---|---|---|---|---|
| tt −40 °C | 215 / 204 | 185 / 192 | 98 / 99 | 31 / 31 | 21 / 21 | 9 / 9 |
| tt 27 °C | 181 / 177 | 227 / 230 | 120 / 119 | 32 / 32 | 22 / 22 | 9 / 9 |
| tt 125 °C | 323 / 313 | 277 / 276 | 152 / 149 | 34 / 33 | 23 / 23 | 9 / 9 |
| ss −40 °C | 197 / 194 | 230 / 238 | 116 / 114 | 32 / 31 | 21 / 21 | 9 / 9 |
| ss 27 °C | 241 / 238 | 279 / 272 | 143 / 138 | 33 / 32 | 23 / 22 | 9 / 9 |
| ss 125 °C | 220 / 215 | 349 / 346 | 181 / 177 | 35 / 34 | 24 / 24 | 9 / 9 |
| ff −40 °C | 236 / 223 | 164 / 167 | 85 / 85 | 31 / 31 | 21 / 21 | 9 / 9 |
| ff 27 °C | 219 / 208 | 194 / 197 | 103 / 104 | 33 / 32 | 22 / 22 | 9 / 9 |
| ff 125 °C | 207 / 199 | 231 / 234 | 130 / 130 | 34 / 34 | 23 / 23 | 9 / 9 |

Parameters measured at each point (the pump at the 4.00 GHz lock point):

| point | codes 3.84 / 4.00 | vctrl at lock (V) | Kvco (MHz/V) | C(vctrl) (pF) | Icp (µA) | R (kΩ) | C1 (pF) | C2 plate (pF) | t_div (ns) | t_on (ns) | VCO at 1 MHz, 4.00 GHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 7 / 4 | 0.85 / 0.69 | 191 / 208 | 1.20 / 1.34 | 144.3 | 9.34 | 54.5 | 0.533 | 0.454 | 0.360 | -110.1 |
| tt 27 °C | 7 / 4 | 0.80 / 0.66 | 215 / 226 | 1.16 / 1.26 | 140.4 | 9.61 | 54.5 | 0.533 | 0.462 | 0.373 | -111.0 |
| tt 125 °C | 7 / 5 | 0.73 / 0.87 | 241 / 254 | 1.18 / 1.10 | 132.6 | 10.18 | 54.5 | 0.533 | 0.481 | 0.389 | -105.6 |
| ss −40 °C | 5 / 2 | 0.83 / 0.59 | 222 / 231 | 1.13 / 1.27 | 121.0 | 10.55 | 61.2 | 0.600 | 0.640 | 0.479 | -110.5 |
| ss 27 °C | 5 / 3 | 0.77 / 0.86 | 253 / 255 | 1.14 / 1.08 | 117.8 | 10.85 | 61.2 | 0.600 | 0.624 | 0.492 | -108.2 |
| ss 125 °C | 5 / 3 | 0.69 / 0.76 | 288 / 297 | 1.14 / 1.06 | 111.3 | 11.50 | 61.2 | 0.600 | 0.623 | 0.508 | -108.6 |
| ff −40 °C | 10 / 7 | 0.94 / 0.91 | 174 / 189 | 1.23 / 1.30 | 176.5 | 8.03 | 48.2 | 0.471 | 0.347 | 0.281 | -109.2 |
| ff 27 °C | 10 / 7 | 0.91 / 0.88 | 194 / 211 | 1.22 / 1.22 | 171.8 | 8.26 | 48.2 | 0.471 | 0.360 | 0.293 | -109.4 |
| ff 125 °C | 10 / 7 | 0.85 / 0.83 | 217 / 234 | 1.19 / 1.18 | 162.2 | 8.75 | 48.2 | 0.471 | 0.384 | 0.309 | -109.6 |

Landing, settling and start-up (the static offset is the net charge of the
second of two aligned cycles on the PFD and pump, over Icp; the tail is the
start-up's frequency error against the settled run at the end of the VCO
run, a constant where its last 40 ns agree within 1 MHz; the VCO is
settled once its frequency stays within 0.1 % of where its own run
settles):

| point | Icp·R (V) | landing 3.84 / 4.00 (MHz) | bound (MHz) | settling (µs) | ready (ns) | hold (ns) | VCO settled (ns) | first window (counts) | tail at the run's end (MHz) | static offset (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 1.347 | +10.1 / +44.6 | 61.0 / 65.3 | 2.59 / 2.66 | 138 | 113 | 303 | +0.020 | +1.18 | -33.7 |
| tt 27 °C | 1.348 | +20.5 / +56.3 | 61.3 / 65.5 | 2.80 / 2.82 | 117 | 114 | 307 | +0.036 | +2.24 | -31.6 |
| tt 125 °C | 1.350 | +40.3 / +8.4 | 61.5 / 65.7 | 3.05 / 3.06 | 103 | 115 | 289 | +0.077 | +4.80 | -29.1 |
| ss −40 °C | 1.276 | +5.4 / +61.3 | 66.0 / 71.5 | 3.60 / 3.61 | 201 | 179 | 355 | +0.028 | +1.52 | -62.9 |
| ss 27 °C | 1.278 | +22.0 / -0.4 | 66.2 / 70.9 | 3.74 / 3.74 | 170 | 175 | 349 | +0.055 | +3.44 | -51.7 |
| ss 125 °C | 1.280 | +47.8 / +26.5 | 66.4 / 70.9 | 3.98 / 3.97 | 147 | 167 | 265 | +0.044 | +2.78 | -48.9 |
| ff −40 °C | 1.417 | +1.1 / +5.9 | 56.4 / 60.7 | 2.12 / 1.62 | 94 | 76 | 271 | +0.036 | +2.27 | -9.0 |
| ff 27 °C | 1.418 | +7.3 / +13.0 | 56.6 / 61.0 | 1.74 / 1.88 | 80 | 78 | 259 | +0.032 | +1.99 | -11.3 |
| ff 125 °C | 1.420 | +20.8 / +27.8 | 56.8 / 61.3 | 2.12 / 2.18 | 73 | 82 | 265 | +0.047 | +2.92 | -17.3 |

CPU seconds by stage. The runs shared the machine with other work, every
core busy (load near 8 on 8 cores), so the same decks can cost less on an
idle machine. The start-up deck takes the largest share, then the VCO
noise estimate and the code table. The runs at 9c62fab, f51babb and
2151150 had the shorter start-up deck (VCO run to 361 ns, settled run 100
or 120 ns), the later runs the deck described above (441 and 120 ns).
Before 47d8a4a the settling time was read against the settled run.

| point | code table | VCO points | pump and filter | divider | start-up | VCO noise | model | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt −40 °C | 184 | 135 | 34 | 46 | 524 | 224 | 8 | 1156 |
| tt 27 °C | 92 | 80 | 32 | 35 | 345 | 186 | 7 | 776 |
| tt 125 °C | 88 | 60 | 27 | 24 | 339 | 161 | 6 | 706 |
| ss −40 °C | 103 | 61 | 26 | 28 | 315 | 146 | 5 | 685 |
| ss 27 °C | 112 | 117 | 42 | 35 | 292 | 207 | 8 | 814 |
| ss 125 °C | 91 | 64 | 29 | 26 | 194 | 157 | 6 | 567 |
| ff −40 °C | 103 | 59 | 21 | 20 | 579 | 176 | 6 | 966 |
| ff 27 °C | 122 | 79 | 30 | 32 | 479 | 195 | 6 | 942 |
| ff 125 °C | 131 | 88 | 42 | 42 | 487 | 232 | 6 | 1029 |

## What the model leaves out

- The VCO's noise at 3.84 GHz is scaled from the 4.00 GHz estimate.
- The divider's and the output buffer's jitter are assumptions.
- The PFD's own noise and the reference path's buffers are not in the
  budget.
- Kvco is constant over the settling excursion (up to 0.3 V from the lock
  point); the real f(vctrl) curve bends over that span.
- t_div and t_on are measured at 125 MHz and 4.00 GHz and used for both
  frequencies, and so is the ratio of the pump's charge per unit phase to
  its DC current. That charge is read in the sixth cycle of a held phase
  offset and still grows by about 2 % a cycle there.
- The code table reads each code 0.3 to 2.8 ns after its kick, about
  0.25 % above the settled frequency at tt, so a count within about a
  third of a count of a window's edge can fall on the other side.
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
At e78ae90 the same (patch on a copy, `signoff sim signoff/olas.toml
model --corner tt --at temp=27`, schematic, model figures) measured C1
as 5.46 pF and gave peaking of 8.84 / 8.13 dB, a miss, with bandwidth
3.62 / 4.11 MHz; the point took 416 CPU-s and 287 s wall.
