# Loop bench

The loop bench (benches/loop.py, bench `loop` in signoff/olas.toml) judges the
closed loop on transistors at each corner. It measures the blocks as the model
bench does, finds the preset the logic would leave, and runs four decks: run 0
for the static offset, run T (the whole transistor loop at tt from the
calibrated vctrl with a 30 ps phase error, cut at 110 cycles), run A (the
settling with a behavioural VCO and divider fitted at the corner, with a
run 0 of its own) and run B (the whole transistor loop started in lock, with
a reference step).

The sign-off runs every part of the bench at every corner: the settling run
is run T at tt and run A at ss and ff, each in a lane of its own started
first, with the blocks, run 0 and run B in a second lane beside it (`make loop
CORNER=c` runs the same). lock_err_ps is printed at every corner with the run
that made it.

## Decks

Every deck has the paths of R-10 (design review of the first landing): the
reference comes from the bench through a kit buffer, the mux's output cell
sky130_fd_sc_hd__a22o_1 (ref_b selected) and 150 µm of met2 to the PFD's pin,
and fb drives the PFD, 150 µm of met2 and the clock pins of six
sky130_fd_sc_hd__dfrtp_1 (the logic's fb counter and watchdog). The six
flops move together, so the decks carry them as one copy of the kit's cell
with every device at m=6 (note loop-run-a-cpu). The route is
the kit's res_generic_m2 at 0.14 µm (184 Ω) with 33 fF split at its ends (the
kit's met2-to-field area and fringe values). The logic's cells run from a
supply of their own, so their current is not in the loop's power. The output
buffer drives the ADC's clock pins through their route estimate (600 µm of met4 and 150 fF a side). Edge offsets are fb minus ref at vdd/2 on the
PFD's pins.

| step | deck | what it gives |
|---|---|---|
| preset | the model bench's code table at vmid, the logic's band search (model), three VCO points of the chosen code at vmid and vmid ± 0.15 V | code, vctrl of 4.00 GHz from a quadratic fit, Kvco, C(vctrl) |
| blocks | the model bench's pump and divider decks | Icp, R, C1, C2, divider delay |
| run 0 | mux cell, routes, PFD, pump, filter, the divider's last two TSPC stages driving fb, C1's node held at the lock point, the VCO's C(vctrl) there on vctrl | the fb placement of zero net pump charge a cycle: probe, ±200 ps, two false-position steps |
| run T's preset | the whole deck with en_cp low, twice: at the preset vctrl, then at that vctrl moved by the frequency error over the fit's Kvco; the tank's frequency over 50 to 80 ns | vctrl of 4.00 GHz on the secant through the two runs, the whole deck's Kvco |
| run T | olas_pll from that vctrl in one transient, en_cp low from the operating point and the divider started at 24 ns; at a pause 54 ns later fb's first four edges place the reference's first edge at run 0's offset ahead of a later fb edge, at exactly 125 MHz, and en_cp rises 1 ns after the fb edge before it; after 20 cycles in lock the reference moves 30 ps earlier, and 70 cycles follow; 10 ps steps | lock error, settling, the run's own final offset, the offset in lock before the error |
| run A's run 0 | run A's deck opened at C1: C1's node held at the lock vctrl, olas_vcodiv_bhv at exactly 4.00 GHz / 32 (k1 = k2 = 0, its C(vctrl) kept on vctrl) with fb moved by a DC source on its dly pin; the pump's charge counted at its out and c1 pins; run A's step and tolerances | run A's static offset: probe, ±200 ps, two false-position steps |
| run A | bias, PFD, pump and filter on transistors, olas_vcodiv_bhv fitted (f(vctrl) about the lock point, C(vctrl), divider delay); pump on from the operating point, the PFD enabled at a pause at 28 ns half a period before a first pair placed 30 ps beyond run A's run 0; 80 cycles at 40 ps largest step, trtol=1 and chgtol=1e-16 | lock error, settling |
| run B | olas_pll in one transient started as run T; at the pause the reference is placed at run 0's offset ahead of a later fb edge, at fb's own frequency, with a 0.5 ns step after 4 cycles and 40 cycles after it; 10 ps steps | VCO periods in every fb period, the step response against the model and the model fitted to it, power per block |

The whole deck's VCO does not run where the VCO bench's points put it. At tt
the preset is code 4 at 0.663 V, and run T's deck with the pump off runs at
4018.3 MHz there (50 to 80 ns, 5 ps steps), 0.46 % above 4.00 GHz. An open-loop copy of
run T's deck at code 5 and 0.769 V held its frequency within 0.2 MHz from 60
to 300 ns, so the offset is static, not a drift. The difference was not
traced: the divider and the output buffer load the tank in this deck and not
in the VCO bench's. A loop closed 18 MHz off has to move C1 by about 65 mV,
which the slow mode (50 cycles at tt) carries for most of a microsecond, so
run T takes its vctrl from its own deck, with the seed runs at run T's own
step because the step moves the tank's frequency (note loop-run-t-cpu). The
two seed runs took 392 CPU-s together at tt.

Runs T and A judge the settling from a phase error of 30 ps beyond the
static offset of the run's own run 0 (run 0 for run T, run A's run 0 for
run A), the reference ahead of fb. The pump's selected units run into
its dump while en_cp is low, so en_cp only moves them to its output (note
cp-enable-kick). Run A keeps en_cp high from the operating point and
enables its PFD apart. Runs T and B hold en_cp, which enables the PFD as well, low until the cycle
before the first pair, so that fb's edges before it leave the PFD idle. Run
T then runs 20 cycles in lock before its reference moves 30 ps earlier.
With the error at the first pair, 7 ns after en_cp, run T at tt read
5.71 ps against run 0 where the runs with the pump on from the operating
point had read 1.19 ps (note loop-first-pair-one-transient).

Runs T and B place the first pair in the transient that closes the loop.
The CML divider starts on one tank cycle or the next after en_div, and
which one turns on a fraction of a cycle. When fb was timed in one
transient and the loop closed in a second from the same start, anything
that differed between the two before fb's first edge (the pump's state,
the tank's load) could start the divider 250 ps apart in them (note
loop-first-pair-one-transient). Each run now pauses 54 ns after the
divider starts, reads fb's first edge and its period over its second to
fourth edges, moves the reference's delay source (and for run B its
frequency and step sources) and en_cp's edge with `alter`, and resumes.
The pause is `stop when time >` a fixed time, deleted before the run
resumes: `stop when time =` pauses only when a time point lands on that
instant. The first pair must land within 10 ps of its placement, or the
run fails.

Run T's length is set by its CPU budget of 30 minutes. The model's step
response at the tt parameters (Kvco 245 MHz/V from the fit, 285 MHz/V in
the whole deck, Icp 140.4 µA, R 9.61 kΩ, C1 54.5 pF, C2 with C(vctrl)
1.81 pF, t_div 0.46 ns) has a slowest mode of about 50 cycles and leaves
2.6 ps (fit) or 2.1 ps (whole deck) of a 30 ps step in the last window
after 100 cycles, 3.5 or 2.9 ps after 80. The transistor loop settles
faster than that: a 100-cycle run T read 0.31 ps against run 0 at cycle 80
and 0.83 ps at cycle 100, and its own final estimate held at −1.64 ps from
cycle 80 on (Results). Run T therefore runs at 10 ps steps. At 80 cycles
it still took 1333 CPU-s and its seeds 334 with the flop copy (012b9c8), so
it runs 70 cycles, where that run's own final estimate had come to rest
(note loop-run-t-cpu). Those figures were judged against a run 0 with no
VCO load on vctrl. With the VCO's C(vctrl) on vctrl run 0 reads +6.30 ps
at tt, and against it run T read 5.53 ps after 70 cycles, still in the
undershoot of a tail that recovers about 0.01 ps a cycle, three times
slower than the model's (`signoff sim` loop at tt on the merged tree
before b285714). Run T therefore runs 110 cycles after its error, where it
reads 4.62 ps (b285714, run T 675 CPU-s, seeds 114 CPU-s, bench 1285
CPU-s). The slow mode is not traced. Run A runs 80 cycles. Its tolerances cannot be eased
without bringing back the bounce of note loop-run-a-coincident-edges, and
the 130-cycle runs of the rehearsal at ss and ff, cut at cycle 80, read
0.72 and 1.84 ps against their own final estimates (note loop-run-a-cpu).
Placed 30 ps beyond its own run 0 and judged against it, run A reads
1.62 ps at ss and 2.87 ps at ff after 80 cycles (Results). The model's
phase transient at the blocks those runs measured (t_on taken as 0.4 ns)
leaves 1.72 and 3.20 ps of the same 30 ps.

Run A's behavioural fb edge (220 ps edges through 300 Ω) does not settle
where run 0 puts the transistor divider's, so run A has a run 0 of its own,
made from its own deck. The VCO's C(vctrl) must stay on vctrl there: with
C1's node held, a run 0 without it swings vctrl three times as far at each
pulse and finds zero charge 6.9 ps earlier at ss (9.17 against 16.07 ps),
which is the gap of the design review, R-40. Started at its run 0's
offset, run A stays within 0.51 ps of it over 80 cycles at ss and 0.15 ps
at ff, and its vctrl ends within 10 µV of the lock vctrl (schematic,
development copies of the bench's decks at 6c3086d, note
loop-run-a-own-run0).

Run 0 carries the VCO's C(vctrl) at the lock point on vctrl for the same
reason, as a capacitor standing for the next stage's load, with the value
the preset takes from its VCO points. Without it run 0 read +0.74, +0.81
and −1.32 ps at tt, ss and ff; with it, +5.25, +7.95 and +3.02 ps (run 0
alone through the bench's functions at 3bf1762 and b6569af, the preset of
6c3086d, schematic, note loop-run0-vco-load).

Run B's reference runs at fb's frequency as timed before the pause
(−0.55 % off 125 MHz at tt with 10 ps steps), so the loop starts in lock at
the preset vctrl without a calibration of vctrl. It runs 40 cycles after the
step, because the model's response at tt crosses zero near cycle 18 and
overshoots most near cycle 30, which a shorter run cannot compare (the
design review, R-27).

The whole transistor loop from the logic's preset, the run of `make loop`,
is recorded in "Whole loop from the logic's preset".

## Figures

- lock_err_ps is the largest distance of the offset from its settled value
  over the last 20 reference cycles. For run T the settled value is run 0's
  static offset, the offset of the loop started in lock
  (lock_err_run_t_vs_run0_ps). Beside it lock_run_t_calibrated_30ps_110cycles
  = 1 says what run T is: the whole transistor loop at tt from the calibrated
  vctrl, a 30 ps phase error beyond run 0's offset after 20 cycles in lock
  (cycles_in_lock_run_t, lock_before_run_t_ps and its spread), cut 70
  cycles after the error. It is not a lock from the logic's preset. Run A's
  fb edge comes from the behavioural divider and is not the one run 0
  times, so run A is judged against its own run 0's (static_offset_run_a_ps,
  lock_err_run_a_vs_run0_ps, lock_run_behavioural = 1). A development run
  with OLAS_RUN_A_ERROR_PS set places run A's first pair that far from its
  run 0 (phase_error_run_a_ps) and prints no lock_err_ps.
- c1_pin_run0_a_na and out_pin_run0_a_na are the mean currents of the
  pump's c1 and out pins over the last cycle of run A's run 0, in its trial
  nearest the zero.
- Each closed run also prints its own estimate of its final offset
  (final_run_t_own_ps): the last 20 cycles' mean moved on by what the loop's
  slowest mode still has to go, the change from the 20 cycles before times
  r/(1 − r), r = exp(−20/τ), τ in cycles from the tail of the model's step
  response at the corner's parameters (tail_run_t_cycles). left_run_t_ps is
  that remainder, lock_err_run_t_vs_own_ps the lock error against the
  estimate, final_vs_run0_run_t_ps its distance from run 0's offset (the
  same with run_a for run A). The estimate is not judged: near the hump of
  the slow tail it stops moving before the run does, and on the model's own
  30 ps, 70-cycle response at tt it reads 0.66 ps where the run is 3.81 ps
  from its end (the design review, R-25).
- settle_us is the time from the first pair until the offset stays within
  5 ps of the settled value; in_band_run_t = 0 when the last pair is outside
  that band, and then no settling time is printed.
- A run that has not settled is a measured figure, not a failure. The bench
  exits non-zero only when a simulation fails or a figure cannot be made (a
  slipped cycle, missing edges, a missing file).
- count_err is the number of fb periods of run B that do not hold exactly 32
  tank periods, each window moved so that its ends fall half a tank period from
  the tank's edges.
- step_gap_pct is the largest gap, over all 40 or more cycles after the step
  (step_cycles_run_b), between run B's offset, taken from the mean of the
  cycles before the step, and the model's step_response with the run's own
  step and reference frequency and the corner's Icp, R, C1, C2 + C(vctrl),
  Kvco and divider delay, in percent of the step.
- The model's loop is fitted to run B's response by least squares over the
  same cycles, with its loop gain (Icp Kvco) and C1 scaled (gain_fit_run_b,
  c1_fit_run_b, largest residual fit_resid_run_b_pct). The bench prints the
  fitted loop's natural frequency, damping and closed-loop peaking
  (fn_fit_run_b_mhz, zeta_fit_run_b, peaking_fit_run_b_db, with wn² =
  Icp Kvco / (N C1) and ζ = R C1 wn / 2) beside the model's (fn_model_mhz,
  zeta_model, peaking_model_db), and the overshoot past the settled offset
  over those cycles, in percent of the step, of the run and of the model
  (step_overshoot_run_b_pct, step_overshoot_model_pct). A model with C1 at
  0.35 of the circuit's at tt fits to 3.34 dB against 1.19 dB, with an
  overshoot of 31.7 % against 14.9 % (tests/test_loop_step.py).
- power_mw is the mean supply power of the analog blocks over run B's cycles
  before the step, p_<block>_mw each block's. A block whose mean supply
  current is not positive fails the bench with its name, because a reversed
  probe would otherwise lower the row's figure.
- static_offset_ps is run 0's.
- cpu_s counts the bench and all its ngspice runs, cpu_s_run_0, _run_t_seed,
  _run_t, _run_0_a, _run_a, _run_b each run, cpu_s_blocks the model bench's
  decks.

## Results

### One transient for runs T and B, with the mended output buffer

Each corner was run with `signoff sim signoff/olas.toml loop --corner c` in
a clean copy of the commit named, on the cells with the output buffer of
b4efbbe, beside other work on the machine (load average 8 to 14 on its 8
hardware threads); tt with two workers, ss with two, ss with 1 fF and ff
with one. b50b4b2 and b63efc3 differ in run T only (20 cycles in lock before
its error, and its deck title). All figures are schematic.

| figure | tt 27 °C | ss 125 °C | ss, 1 fF on one tank side | ff −40 °C |
|---|---|---|---|---|
| commit | b63efc3 | b50b4b2 | b50b4b2 with the variant | b50b4b2 |
| settling run | T, 70 cycles after 20 in lock | A, 80 cycles | A, 80 cycles | A, 80 cycles |
| lock_err_ps | 0.48 ps (against run 0) | 0.85 ps (own final) | 0.85 ps (own final) | 1.81 ps (own final) |
| the run's own final estimate, what it has left | +1.97 ps, +0.97 ps | +16.10 ps, +0.72 ps | +16.10 ps, +0.72 ps | +3.26 ps, +1.35 ps |
| settle_us | 0.128 | 0.080 | 0.080 | 0.104 |
| run T in lock before its error: mean, spread | +3.50 ps, 6.28 ps | | | |
| static offset (run 0) | +0.74 ps | +0.81 ps | +0.81 ps | −1.32 ps |
| run B's first pair, placed / landed | +0.74 / −0.90 ps | +0.81 / −0.16 ps | +0.81 / −0.24 ps | −1.32 / −0.80 ps |
| fb's first edge | 42.18 ns | 48.85 ns | 49.11 ns | 38.44 ns |
| count_err (run B) | 0 | 0 | 0 | 0 |
| step_gap_pct, 42 cycles after the step | 5.21 % | 11.25 % | 11.20 % | 5.26 % |
| overshoot, run B / model | 11.5 / 10.7 % | 11.5 / 8.2 % | 11.5 / 8.2 % | 14.9 / 14.3 % |
| peaking, model fitted to run B / model | 1.19 / 0.97 dB | 1.10 / 0.69 dB | 1.10 / 0.69 dB | 1.58 / 1.36 dB |
| natural frequency, fitted / model | 0.861 / 0.815 MHz | 0.823 / 0.755 MHz | 0.823 / 0.755 MHz | 0.889 / 0.886 MHz |
| damping, fitted / model | 1.19 / 1.34 | 1.27 / 1.67 | 1.27 / 1.67 | 0.98 / 1.08 |
| loop gain and C1 of the fit, against the model | 0.94, 0.84 | 0.83, 0.70 | 0.83, 0.70 | 0.91, 0.91 |
| largest residual of the fit | 2.8 % | 2.9 % | 2.9 % | 2.1 % |
| power_mw (run B) | 28.55 mW | 23.68 mW | 23.68 mW | 33.44 mW |
| CPU of run T and its seeds, or run A | T 669 s, seeds 207 s | A 434 s | A 409 s | A 361 s |
| CPU of run B, run 0, blocks | 364 s, 125 s, 125 s | 571 s, 191 s, 174 s | 522 s, 185 s, 153 s | 653 s, 132 s, 182 s |
| CPU of the bench | 1492 s | 1371 s | 1272 s | 1328 s |

With 1 fF on one side of the tank the divider started one tank cycle
later, the race that stopped run B at 7530ff4 (+251.9 ps placed at
+0.8 ps), and run B's first pair still landed 1.05 ps from its placement
(note loop-first-pair-one-transient).

The fit reads the transistor loop's gain and C1 below the model's at every
corner, most at ss. Run 0's last two trials at tt give a charge of 123 µA
per unit of offset against the pump's 140.4 µA DC current (b50b4b2), as
the design review found (R-26), so the model's loop is better damped than
the circuit's. The fitted peaking stays
under 1.6 dB.

Run B now runs 40 cycles after the step instead of 12. Its deck at tt took
562, 526 and 364 CPU-s at b50b4b2, 5f0edff and b63efc3 as the machine's
load fell, against 443 CPU-s at 801defe. step_gap_pct over 42 cycles read 5.21,
11.25 and 5.26 % at tt, ss and ff, against 5.45, 11.21 and 4.04 % over 12
cycles at 801defe and 012b9c8 (before the mended buffer).

At b50b4b2 run T placed its 30 ps error at the first pair, 7 ns after
en_cp, and read 5.71 ps against run 0 (own final estimate +1.85 ps,
3.57 ps still to go, 771 CPU-s and seeds 242 CPU-s). The pump's turn-on
moves the offset by about 6 ps over the next 20 cycles, so run T now runs
20 cycles in lock before its error (note loop-first-pair-one-transient).
At b63efc3 it read 0.48 ps against run 0, and its own final estimate was
+1.97 ps, 1.23 ps from run 0's offset and still rising slowly.

ss and ff were run again at d73f5d9, whose decks for runs B and A differ
from b50b4b2's only by two idle sources of run T's error, on a lighter
machine. ss gave every figure above to the printed digit (bench 611 CPU-s,
run B 273 s). At ff run B's first pair landed at −0.18 ps (placed
−1.32 ps), step_gap_pct read 5.34 %, the fitted peaking 1.57 dB and the
overshoot 14.7 % against the model's 14.3 %; the bench took 855 CPU-s and
run B 435 s.

At ff power_mw read 33.44 mW with the mended buffer (16.98 mW of it),
against 32.94 mW at 012b9c8. The power row is stated at tt.

### Runs at 012b9c8 and 801defe, two transients, the buffer of 665f22a

Each corner was run with `signoff sim signoff/olas.toml loop --corner c` in
a clean clone of the branch, one worker (`OLAS_WORKERS=1`), with two such
runs side by side and other work on the machine (load average 5 to 7 on
its 8 hardware threads). ss and ff ran at 012b9c8 (run A 80 cycles), tt at
801defe (run T 70 cycles). The two commits differ only in run T's length.

| figure | tt 27 °C (801defe) | ss 125 °C (012b9c8) | ff −40 °C (012b9c8) |
|---|---|---|---|
| settling run | T, 70 cycles | A, 80 cycles | A, 80 cycles |
| lock_err_ps | 1.19 ps (against run 0) | 0.85 ps (against its own final) | 1.81 ps (against its own final) |
| settled value | +0.74 ps (run 0) | +16.10 ps (own) | +3.26 ps (own) |
| the run's own final estimate, what it has left | +2.38 ps, +0.55 ps | +16.10 ps, +0.72 ps | +3.26 ps, +1.35 ps |
| settle_us | 0.128 | 0.080 | 0.104 |
| preset code, Kvco of the fit | 5, 326 MHz/V | 3, 396 MHz/V | 7, 271 MHz/V |
| static offset (run 0) | +0.74 ps | +0.81 ps | −1.32 ps |
| count_err (run B) | 0 | 0 | 0 |
| step_gap_pct (run B) | 5.45 % | 11.21 % | 4.04 % |
| power_mw (run B) | 28.38 mW | 23.51 mW | 32.94 mW |
| CPU of run T and its seeds, or run A | T 887 s, seeds 279 s | A 524 s | A 542 s |
| CPU of run B, run 0, blocks | 443 s, 193 s, 233 s | 449 s, 175 s, 199 s | 570 s, 213 s, 337 s |
| CPU of the bench | 2036 s | 1347 s | 1663 s |

Run T and its seeds took 1166 CPU-s at tt, within the 30 minutes, with
no other run of the bench beside them (note loop-run-t-cpu). Against the
rehearsal below, run B at 10 ps steps moved step_gap_pct by
+0.5 points at tt and ss and +0.3 at ff, and power by 0.1 % or less. Its
reference runs 0.48 to 0.55 % under 125 MHz, against 0.28 % at tt with
5 ps steps, because the tank runs slower at the longer step and the
reference follows fb's own frequency.
Run A's tolerances could not be eased (note loop-run-a-cpu), so its CPU
fell with its length and the flop copy only.

### Run 0 with the VCO's load (b6569af)

From b6569af run 0 carries the VCO's C(vctrl) on vctrl. `signoff sim
signoff/olas.toml loop --corner tt` at b6569af (two workers, load average
7 to 9), schematic:

| figure | tt 27 °C |
|---|---|
| static offset (run 0) | +5.25 ps (+0.74 ps without the load) |
| run T's first pair | +35.93 ps |
| lock_err_ps (run T against run 0) | 4.19 ps |
| the run's own final estimate, from run 0 | −3.46 ps |
| settle_us | 0.104 |
| count_err, step_gap_pct (run B) | 0, 5.51 % |
| power_mw (run B) | 28.40 mW |
| CPU of run 0, run T and its seeds, run B, the bench | 83 s, 557 s and 160 s, 224 s, 1122 s |

Run T undershoots to +0.86 ps at cycle 35 and rises by 0.013 ps a cycle to
+1.32 ps at cycle 70, where the model's phase transient at the same blocks
undershoots to 3.19 ps under its static offset and rises by 0.036 ps a
cycle. Against the unloaded run 0 the same run reads 0.57 ps. Run 0 holds
C1 at the preset's lock vctrl (0.797 V), while run T locks at its seeded
0.859 V. There the loaded run 0 reads +6.24 ps, and the bench's lock
error of the same run T against it is 5.18 ps (pending loop_run0_vctrl,
note loop-run0-vco-load).

### Run A against its own run 0 (6c3086d)

The ss and ff columns above judge run A against its own final estimate,
which can stop short of the run's end (the design review, R-25). From
6c3086d run A is placed 30 ps beyond its own run 0 and judged against it.
`signoff sim signoff/olas.toml loop --corner ss` and `--corner ff` at
6c3086d (two workers, load average 8 to 11):

| figure | ss 125 °C | ff −40 °C |
|---|---|---|
| run A's run 0 (static_offset_run_a_ps) | +16.07 ps | +3.81 ps |
| first pair | +46.03 ps | +33.85 ps |
| lock_err_ps (against run A's run 0) | 1.62 ps | 2.87 ps |
| the run's own final estimate, from run A's run 0 | +0.18 ps | −0.66 ps |
| settle_us | 0.096 | 0.104 |
| static offset (run 0) | +0.81 ps | −1.32 ps |
| CPU of run A's run 0, run A | 98 s, 347 s | 99 s, 350 s |
| CPU of the bench | 1011 s | 1117 s |

At ss the bench exited 1 after printing these figures, because run B's
first pair landed at +251.9 ps where it was placed at +0.8 ps (pending
loop_run_b_placement), so signoff took no ss value for the row. At ff
run B read count_err 0 and step_gap_pct 4.78 %, and power_mw read
33.24 mW against the 32 mW row, with the output buffer of d41d3aa.

### Sign-off rehearsal at f62aa06, and two cells withdrawn

The sign-off rehearsal at f62aa06 ran the bench on a faster divider
(AC-coupled converter, faster TSPC stages) and a mended output buffer. On
that divider run 0's static offset was +16.8 ps (tt), +24.2 ps (ss) and
+8.6 ps (ff), because the PFD's trim was set on the old fb edge, and run T
at tt read 8.11 ps against run 0: fb minus ref fell from +47 to +19 ps,
rose again to +26 ps by cycle 38 while the converter's delay was still
moving, and ended at +22.4 ps (note on the divider's delay). Runs A gave
2.11 ps (ss) and 2.56 ps (ff), run B step_gap_pct 4.50, 10.48 and 4.74 %
and count_err 0; the bench took 2448, 1405 and 1755 CPU-s (run T 1071 s
and its seeds 374 s, under a whole sign-off's load). The divider was
withdrawn. With the old divider and the mended buffer, run B at ss
(`signoff sim signoff/olas.toml loop --corner ss` at 7530ff4) stopped on
its placement check: the first pair came at +251.9 ps where it was placed
at +0.8 ps. Run B times fb's first edge with the pump off and closes the
loop with it on, and the divider's start fell on opposite tank cycles in
the two, as run T's did before it timed fb with the pump on. The buffer was
withdrawn as well (pending loop_run_b_placement, outbuf_ss_cold), so the
table above holds for the cells now in place.

### Sign-off rehearsal at 30e4771

The sign-off rehearsal at 30e4771 (`.ci/run` on a clean clone, the
machine's 8 hardware threads busy) ran the bench at tt, ss and ff with runs
T and A in it. Run T at tt read 17.80 ps there. Its first pair landed at
−219 ps where it was placed at +30.7 ps: the transient that timed fb's
first edge had the pump off and the closed run had it on, and the divider
started one tank cycle (250 ps) earlier in the closed run. Run T now times
fb with the pump on, as its closed run starts, and runs T and B fail when
their first pair lands more than 10 ps from its placement. The tt column
below is the rerun with `signoff sim signoff/olas.toml loop --corner tt`
(two workers) at 93c246a.

| figure | tt 27 °C (93c246a) | ss 125 °C (30e4771) | ff −40 °C (30e4771) |
|---|---|---|---|
| settling run | T, 80 cycles | A, 130 cycles | A, 130 cycles |
| lock_err_ps | 1.32 ps (against run 0) | 0.54 ps (against its own final) | 0.59 ps (against its own final) |
| settled value | +0.74 ps (run 0) | +16.18 ps (own) | +3.71 ps (own) |
| first pair | +31.4 ps | | |
| settle_us | 0.128 | 0.080 | 0.104 |
| preset code, Kvco of the fit | 5, 326 MHz/V | 3, 396 MHz/V | 7, 271 MHz/V |
| run T's seeded vctrl | 0.862 V (3978.2 MHz at the preset 0.797 V) | | |
| static offset (run 0) | +0.74 ps | +0.81 ps | −1.32 ps |
| count_err (run B) | 0 | 0 | 0 |
| step_gap_pct (run B) | 4.96 % | 10.66 % | 3.78 % |
| power_mw (run B) | 28.37 mW | 23.52 mW | 32.90 mW |
| CPU of the settling run | T 1257 s, seeds 401 s | A 1335 s | A 1458 s |
| CPU of the bench | 2960 s | 3014 s | 3356 s |

In the rehearsal run T at tt took 1782 CPU-s and its seed runs 426 CPU-s,
over the 30 minutes aimed at, on a busier machine than the rerun's.

### Earlier runs

Each corner was run with `signoff sim signoff/olas.toml loop --corner c` in a
clean clone of the branch at 3720e6e, tt with two workers and ss and ff with
one (`OLAS_WORKERS`), side by side on a machine whose load average stayed
between 6 and 11 on its 8 hardware threads. At tt the bench exited 1 after
every run had finished, because its failure check read the word "error" in
run T's deck title. The tt figures below were read afterwards from that
run's folder with the bench's own functions (closed_offsets,
closed_loop_figures); its other figures and the CPU were printed by the
bench.

Every figure here comes from the cells and the blocks' VCO measurement as
they were before the merge of main at 0d76aa8, which changed the pump cell
and blocks.vco_points. The bench has not been rerun since that merge.

| figure | tt 27 °C | ss 125 °C | ff −40 °C |
|---|---|---|---|
| settling run | T, 100 cycles | A, 130 cycles | A, 130 cycles |
| lock_err_ps | 0.83 ps (against run 0) | 0.63 ps (against its own final) | 1.78 ps (against its own final) |
| settled value | −3.27 ps (run 0) | +17.28 ps (own) | +7.04 ps (own) |
| the run's own final estimate | −1.63 ps | +17.28 ps | +7.04 ps |
| first pair | +27.21 ps | +32.76 ps | +31.87 ps |
| settle_us | 0.144 | 0.096 | 0.128 |
| preset code, vctrl | 4, 0.663 V | 3, 0.763 V | 7, 0.914 V |
| run T's seeded vctrl | 0.638 V (whole deck 295 MHz/V at 10 ps steps) | | |
| static offset (run 0) | −3.27 ps | +2.41 ps | +1.94 ps |
| count_err (run B) | 0 | 0 | 0 |
| step_gap_pct (run B) | 4.32 % | 7.55 % | 23.32 % |
| power_mw (run B) | 28.53 mW | 23.41 mW | 32.80 mW |
| CPU of the settling run | T 1874 s, seeds 392 s | A 968 s | A 1408 s |
| CPU of run 0, run B | 200 s, 971 s | 208 s, 1016 s | 265 s, 1014 s |
| CPU and wall time of the bench | 3614 s, 42.4 min | 2349 s, 41.7 min | 2961 s, 51.7 min |

Run T at 10 ps steps ran the tank 11.0 MHz under its 5 ps figure at the
preset vctrl (4007.3 against 4018.3 MHz), which the seed runs take out. Its
offset crossed run 0's value between cycles 20 and 30, reached −4.46 ps at
cycle 40 and then moved slowly towards its own final estimate, 1.6 ps from
run 0's offset. Read from the same run, the
lock error against run 0 was 1.18 ps after 60 cycles, 0.75 ps after 70 and
0.31 ps after 80.

With 80 cycles (61de075, run the same way with
two workers) run T read 0.32 ps against run 0 (lock_err_ps, lock_run_transistor
= 1), the run's own final estimate −1.64 ps, settle_us 0.144, and took
1561 CPU-s, with 562 CPU-s for the seed runs and 3868 CPU-s and 39.4 minutes
for the bench. Its other figures matched the 100-cycle run's.

At ff run A was still moving at its end, by 0.5 ps over the last 20
cycles, with 1.52 ps left by its own estimate. Its tail was smooth (at most
0.11 ps from one cycle to the next over the last 40), so the bounce near
zero offset of note loop-run-a-coincident-edges did not come back with
trtol=1 and chgtol=1e-16 kept. Against run 0's offset, run A read 14.46 ps
at ss and 3.84 ps at ff, which only says where the behavioural fb edge
settles.

At tt the power divides into bias 0.67, VCO 9.47, divider 3.35, buffer
14.32, PFD 0.06 and pump 0.66 mW. step_gap_pct at ff comes from the fit's
Kvco, 40 % under the whole deck's (note loop-step-gap-ff).
