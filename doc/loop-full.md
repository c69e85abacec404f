# Whole loop from the logic's preset

`make loop CORNER=c` runs the loop_full bench (benches/loop_full.py, bench
`loop_full` in signoff/olas.toml). It takes the whole transistor loop
(olas_pll with the loop bench's reference path, fb load and ADC load) from
the state the logic's band search leaves, closes it as the logic's CLOSE
does with a phase error of 0.25 rad, and runs it for as many reference
cycles as the phase-domain model needs to come within 1 ps. No row reads
it. It answers the design review, R-24: run T (the loop bench's whole-loop
run) is a small-signal check from a calibrated vctrl with a 30 ps error,
cut at 70 cycles.

## The run

| step | deck | what it gives |
|---|---|---|
| preset | the loop bench's preset: the model bench's code table at vmid, the logic's band search on it (olas_model.band_search with the package's windows), three VCO points of the landing code | landing code, the code's f(vctrl) fit (Kvco and C(vctrl) at its lock point) |
| blocks | the model bench's pump deck (at the fit's lock point) and divider deck | Icp up and down, leakage, t_on, R, C1, C2, divider delay |
| run 0 | the loop bench's run 0 | static offset, the judge of the lock error |
| hold | the whole deck of the long run up to its pause at 80 ns | vctrl and C1 as the hold driver leaves them, fb's period over three periods from 44 ns |
| model | olas_model.phase_transient from CLOSE at the corner's blocks, the VCO off 4.00 GHz by the hold deck's fb frequency | the run's length in cycles, the sign of the phase error |
| run_full | one transient, paused at 80 ns and every 50 cycles after CLOSE | the edge offsets from the first pair on |

The long deck starts as the logic leaves the loop in its SEARCH state: the
landing code on b3..b0, hold high, en_cp low (the PFD in reset and the
pump's units running into its dump), the divider running, the reference
running from t = 0. The operating point solves vctrl and C1 with the hold
driver on, and the tank starts from a 50 mV kick each side. At the pause the
control block reads the hold state, times fb's next edge at least 10 ns
ahead from its last edge and period, and moves the reference stimulus with
`alter` so that its first edge after CLOSE reaches the PFD's pin 0.25 rad
(318.3 ps) beyond run 0's offset. CLOSE is placed 1 ns after the reference
edge one period before that pair, as the sequencer's flops change hold and
en_cp on a clock taken from the reference: hold falls and en_cp rises
together through two sky130_fd_sc_hd__buf_1 cells, from ramps of 0.1 ns.
The pump's own turn-on at CLOSE (note cp-enable-kick) is therefore in the
run. Steps are 10 ps, as in run T, with trapezoidal integration and the
default solver.

The phase error takes the sign that the model settles the slower from: with
the VCO fast of 4.00 GHz, fb late (reference ahead). The run is judged as
run T: the lock error against run 0's static offset over the last 20
cycles, the settling into 5 ps of it, and the run's own final estimate.

### Length from the model

Before the long run, olas_model.phase_transient runs the loop from CLOSE
with the corner's measured blocks: Icp up and down, t_on and leakage of the
pump deck, R, C1 and C2 + C(vctrl) of the filter, the fit's Kvco at its
lock point, the divider's delay, and the VCO off 4.00 GHz by 32 times the
hold deck's fb frequency less 4.00 GHz. Its first pair is placed 0.25 rad
beyond the model's own static offset. The run's length is the cycle by
which the model's distance from its static offset has stayed under 1 ps
for 20 cycles (cycles_model). A model that does not get there in 1500
cycles fails the bench. After the run the model is run again from the hold
state that the long deck read at its own pause, and model_left_run_ps gives
its remaining error over the run's last 20 cycles.

The model is linear in vctrl (Kvco at the fit's lock point), has no term
for the pump's turn-on at CLOSE, and takes Icp from the pump deck's DC
currents, not from run 0's charge slope (the design review, R-26).

## Figures

| figure | meaning |
|---|---|
| preset_code, vctrl_lock_v, kvco_mhz_per_v | the landing code and its fit |
| hold_vctrl_v, hold_c1_v | vctrl and C1 over the last reference period before the pause, hold deck |
| f_hold_mhz, df_hold_mhz | 32 over fb's period in the hold deck, and its distance from 4.00 GHz |
| hold_vctrl_run_v, f_hold_run_mhz | the same read by the long deck at its own pause |
| phase_error_ps, phase_error_rad | the placement beyond run 0's offset (positive: fb late) |
| first_pair_ps | the first pair as the run made it; more than 10 ps from its placement fails the bench |
| cycles_model, model_left_ps | the run's length, and the model's remaining error over its last 20 cycles |
| model_left_run_ps | the model's remaining error at the run's last cycle, from the long deck's own hold state |
| lock_err_ps | largest distance from run 0's static offset over the last 20 cycles |
| settle_us | time from the first pair until the offset stays within 5 ps of run 0's offset |
| final_run_full_own_ps, left_run_full_ps | the run's own final estimate (the loop bench's final_stretch) and what it has left |
| cpu_s_run_full, cpu_s_hold, cpu_s_run_0, cpu_s_blocks, cpu_s | CPU of each part and of the bench |

The bench prints a progress line on its log (the run's command.log, under
build/signoff/olas.sim.loop_full/spec/loop_full/CORNER) as each step starts
and ends, and at every 50 cycles of the long run, with the simulated time,
the deck's CPU and the bench's.

## Solver

`.option klu` was timed on a 76 ns copy of the long deck at tt (code 5, 30 ns
of hold, then CLOSE), two copies side by side on the loaded machine: 113.2
CPU-s with KLU against 117.2 with the default solver, 3 % apart. With the
fourfold slowing of note loop-klu-slow at another operating point of the
same deck, the bench keeps the default solver.

## Results
The tt run was `signoff sim signoff/olas.toml loop_full --corner tt` at
2b079a8 (schematic, two workers, beside other work with a load average of
10 to 19 on the machine's 8 hardware threads). It ran to its end.

![Lock transient at tt](loop_full_tt.png)

The plot is drawn by doc/plot_loop_full.py from that run's folder.

| figure | tt 27 °C (2b079a8) |
|---|---|
| landing code, fit's lock point and Kvco | 5, 0.797 V, 326.4 MHz/V |
| hold state (vctrl, C1) | 0.8987 V, 0.8986 V |
| VCO at the hold state (32 × fb) | 4013.89 MHz, +13.89 MHz |
| run 0's static offset | +0.74 ps |
| phase error, first pair as placed and as run | +318.3 ps (fb late), +319.05 ps, +326.32 ps |
| cycles (model) | 353 (2.83 µs after the first pair) |
| model's remaining error at the end | 0.999 ps |
| deepest excursion, run and model | −217.1 ps at cycle 24, −241.5 ps at cycle 25 |
| settle_us (within 5 ps of run 0's offset), run and model | 1.76 µs (cycle 220), cycle 246 |
| lock_err_ps against run 0 | 3.27 ps |
| offset over the last 20 cycles, from run 0's | +2.09 to +3.27 ps, mean +2.82 ps |
| the run's own final estimate, what it has left | +5.32 ps (+4.58 ps from run 0's), +1.76 ps |
| vctrl at the end, C1 over the last 0.5 µs | 0.866 V, 0.8600 V |
| CPU of run_full, hold, run 0, blocks and preset | 3595 s, 138 s, 169 s, 176 s |
| CPU and wall time of the bench | 4078 s, 77 min |

The transistor loop follows the model closely for the first 200 cycles and
settles a little faster: its excursion is 24 ps shallower and it enters the
5 ps band 26 cycles earlier. It then passes run 0's offset at cycle 263 and
keeps rising, so the lock error against run 0 is 3.27 ps where the model
leaves 1.0 ps. The loop settles about 4.6 ps above run 0's offset by its own
estimate. With C1 still discharging at 35 nA over the last 0.5 µs, the
pump delivers net down charge of about 0.28 fC a cycle there, so the offset
still has about 2 ps to rise. The tail is slower than the model's: a free
exponential fit gives 68 to 95 cycles and a settled offset of +4.8 to
+5.8 ps, where the bench's estimate uses the model's 54.6 cycles. Run 0
taken at the whole deck's lock point (C1 held at 0.8599 V, by hand with
the bench's run 0 and the same corner files) reads +1.96 ps, so 1.2 ps of the gap comes from run 0's vctrl, the
fit's lock point being 63 mV below the whole deck's (the design review,
R-26). The VCO's 8 GHz kickback on vctrl, which run 0 does not have, moved
run 0 by −0.9 to +1.2 ps with its phase when added by hand. The rest of the
gap was not traced (note loop-full-offset-gap).

Run 0 now carries the VCO's C(vctrl) on vctrl (the design review, R-40)
and reads +6.30 ps at tt at the lock point of b285714. This run's last 20
cycles, +2.83 to +4.01 ps, lie 2.3 to 3.5 ps below that value, and its own
final estimate (+5.32 ps) 1.0 ps below it. The run was not repeated with
the loaded run 0 or at ss and ff (not run).

The first pair landed 7.3 ps later than placed, within the 10 ps the bench
allows. The hold switches' release at CLOSE pulls vctrl down by 12 mV
within 0.6 ns (averaged over a period of the kickback), and it is still
4.5 mV low at the first pair 7.4 ns later, which slows the tank for that
time.

The offset stays within 5 ps of run 0's from 1.76 µs after the first pair.
Against the specification's 5 ps lock error (loop_lock, judged on the loop
bench's run T), this run reads 3.27 ps against run 0 and 2.49 ps against
its own final estimate, both inside, but it does not show the loop within
1 ps of run 0's offset, which the model predicts.

### ss and ff

ss (`signoff sim signoff/olas.toml loop_full --corner ss` at 2b079a8) was
started after tt: landing code 3, hold vctrl 0.854 V, the VCO 37.1 MHz
fast of 4.00 GHz there, 546 cycles by the model. Its result is not in this
document. ff was not run.
