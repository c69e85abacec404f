# Loop bench

The loop bench (benches/loop.py, bench `loop` in signoff/olas.toml) judges the
closed loop on transistors at each corner. It measures the blocks as the model
bench does, finds the preset the logic would leave, and runs four decks: run 0
for the static offset, run T (the whole transistor loop from the preset), run A
(the same settling with a behavioural VCO and divider fitted at the corner) and
run B (the whole transistor loop started in lock, with a reference step). Run T
runs at tt, run A at ss and ff; `OLAS_LOOP_FULL=1` in the environment adds run T
at ss and ff as well.

## Decks

Every deck has the paths of R-10 (design review of the first landing): the
reference comes from the bench through a kit buffer, the mux's output cell
sky130_fd_sc_hd__a22o_1 (ref_b selected) and 150 µm of met2 to the PFD's pin,
and fb drives the PFD, 150 µm of met2 and the clock pins of six
sky130_fd_sc_hd__dfrtp_1 (the logic's fb counter and watchdog). The route is
the kit's res_generic_m2 at 0.14 µm (184 Ω) with 33 fF split at its ends (the
kit's met2-to-field area and fringe values). The logic's cells run from a
supply of their own, so their current is not in the loop's power. The output
buffer drives 200 fF a side. Edge offsets are fb minus ref at vdd/2 on the
PFD's pins.

| step | deck | what it gives |
|---|---|---|
| preset | the model bench's code table at vmid, the logic's band search (model), three VCO points of the chosen code at vmid and vmid ± 0.15 V | code, vctrl of 4.00 GHz from a quadratic fit, Kvco, C(vctrl) |
| blocks | the model bench's pump and divider decks | Icp, R, C1, C2, divider delay |
| run 0 | mux cell, routes, PFD, pump, filter, the divider's last two TSPC stages driving fb, C1's node held at the lock point | the fb placement of zero net pump charge a cycle: probe, ±200 ps, two false-position steps |
| run T | olas_pll from the preset, tank kicked 50 mV a side off its operating point; at 28 ns fb is timed and the reference placed 0.25 ns ahead of it; en_cp rises half a period before the first pair; 250 cycles | lock error, settling, settled offset |
| run A | bias, PFD, pump and filter on transistors, olas_vcodiv_bhv fitted (f(vctrl) about the lock point, C(vctrl), divider delay), the same closing, 375 cycles (3.0 µs) | lock error, settling |
| run B | olas_pll with the pump on from the operating point and the divider started at 24 ns; a first transient with the pump off times fb's first edge and period, a second places the reference at run 0's offset before that edge, at fb's own frequency, with a 0.5 ns step after 4 cycles, 12 after | VCO periods in every fb period, the step response against the model, power per block |

Run B needs two transients because the pump's up current takes about 100 ns to
come up after en_cp (note loop-pump-enable-delay): the pump is therefore on from
the operating point with the PFD idle, fb held off until its first edge can be
paired, and the replay tells the second transient where that edge falls (the
two agree to 0.2 ps at tt). Its reference runs at fb's measured frequency,
within 0.1 % of 125 MHz, so the loop starts in lock at the preset vctrl
without a calibration of vctrl.

## Figures

- lock_err_ps is the largest distance of the offset from its settled value
  over the last 20 reference cycles. The settled value is the last 20 cycles'
  mean moved on by what the loop's slowest mode still has to go: the change
  from the 20 cycles before, times r/(1 − r) with r = exp(−20/τ), τ in cycles
  from the tail of the model's step response at the corner's measured
  parameters. More than 1 ps left fails the run as not settled. lock_err_ps
  comes from run T at tt (lock_run_transistor = 1) and from run A at ss and ff
  (lock_run_behavioural = 1).
- count_err is the number of fb periods of run B that do not hold exactly 32
  tank periods, each window moved so that its ends fall half a tank period from
  the tank's edges.
- step_gap_pct is the largest gap between run B's offset after the step,
  taken from the mean of the cycles before it, and the model's step_response
  with the run's own step and reference frequency and the corner's Icp, R, C1,
  C2 + C(vctrl), Kvco and divider delay, in percent of the step.
- power_mw is the mean supply power of the analog blocks over run B's cycles
  before the step, p_<block>_mw each block's.
- static_offset_ps is run 0's; settled_vs_run0_run_t_ps compares it with run
  T's settled offset.
- cpu_s counts the bench and all its ngspice runs, cpu_s_run_0, _run_t,
  _run_a, _run_b each run, cpu_s_blocks the model bench's decks.

## Results

RESULTS
