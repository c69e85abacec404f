# Olas: a 3.84/4.00 GHz sampling-clock PLL on SKY130

Olas is the sampling clock of a 4 GS/s direct-sampling receiver ADC: an
integer-N charge-pump PLL on SKY130 (1.8 V ±5 %, −40 to 125 °C), designed at
transistor level. A 120 or 125 MHz reference with N = 32 gives 3.84 or
4.00 GHz. Its VCO is a class-B/C nested-gm LC oscillator with coupled tail
filtering and a 4-bit MIM bank; the rest is a tri-state PFD, a
current-steering pump, a passive filter, a CML and TSPC divider, a
constant-gm bias with a V/R reference, and a CML-to-CMOS output buffer into
the ADC's clock pins. SystemVerilog control logic starts the blocks,
searches the bank for the code that brackets the target, closes the loop,
watches lock and the reference, and holds the registers behind an SPI port.

```
 ref_a ─┐  ┌──────── control logic (SystemVerilog, clk_half = ref/2) ──────────┐
 ref_b ─┴─►│ glitch-free ref mux ─ ref ──────────────────────────┐             │
 spi  ◄───►│ registers · sequencer · band search · lock detect   │             │
           └─ bank[3:0] icp[3:0] en_* hold vint_c ──────┐  ▲ fb  │             │
                                                    ▼  │         ▼
            ┌──────┐  up/dn  ┌────┐ ┌─────┐ vctrl ┌─────────────────┐ outp/n ┌────────┐ clk_p/n
   ref ────►│ PFD  ├────────►│ CP ├►│ LPF ├──────►│ nested-gm VCO   ├───┬───►│ outbuf ├────► ADC
   fb ─────►│      │         └────┘ └─────┘       │ + 4-bit bank    │   │    └────────┘
            └──────┘                              └─────────────────┘   │
      fb ◄── TSPC÷2 ◄ TSPC÷2 ◄ TSPC÷2 ◄ TSPC÷2 ◄ CML→CMOS ◄ CML÷2 ◄────┘
   constant-gm bias + V/R reference ──► every analog block (currents, vmid, vint)
```

## Results

Every figure is from a simulation named beside it: schematic (the
transistor cells with junction areas and wire loads) or model (the
phase-domain model fitted to transistor block runs at the same point). No
block is drawn yet, so there are no extracted figures. A point is a
corner (tt 1.80 V, ss 1.71 V with resistors and capacitors high, ff 1.89 V
with them low) at −40, 27 or 125 °C. `signoff sim` is one bench at one
point (`signoff sim signoff/olas.toml BENCH --corner C --at temp=T`), and
the commit is the tree it ran on.

| row | limit | result | kind | run |
|---|---|---|---|---|
| bank_cover | ≥ 0 MHz | 305.0 MHz least (ff 125 °C) | schematic | vco bench, 9 points, `.ci/run` on a clean clone of 0338d5e |
| bank_overlap | ≥ 25 % | 203.3 % least (ss −40 °C) | schematic | the same runs |
| vco_phase_noise (ss) | ≤ −106 dBc/Hz | −113.6 dBc/Hz at 1 MHz, 4.00 GHz (an estimate: ISF and .noise, FM terms at the DC point) | schematic | pn bench, ss, the cells and pn bench unchanged since the rehearsal at 30e4771 |
| bandwidth | 1.5–4.5 MHz | 2.50–3.27 MHz at the 9 points | model | model bench, 9 points, `.ci/run` on a clean clone of 0338d5e |
| peaking | ≤ 2 dB | 1.45 dB most (ff −40 °C) | model | the same runs |
| jitter (10 kHz–60 MHz) | ≤ 1.5 ps | 0.260–0.491 ps | model | the same runs |
| lock_time | ≤ 12 µs | 9.12 µs most (ss 125 °C), from reset with the VCO's rail as it settles | model | the same runs |
| power (tt) | ≤ 32 mW | 28.36 mW (buffer 14.22, VCO 9.40, divider 3.36, bias 0.67, pump 0.65, PFD 0.06) | schematic | loop bench run B, tt, `signoff sim` at b285714 |
| loop_count | 0 | 0 at tt, ss and ff | schematic | loop bench run B, tt at b285714, ss and ff at d73f5d9 |
| step_agreement | ≤ 20 % | 3.27 % (tt), 5.36 % (ss) over 42 cycles after the step | schematic against model | loop bench run B, tt at b285714, ss on the merged tree before run 0's load |
| loop_lock (tt) | ≤ 5 ps | 4.62 ps against run 0's +6.30 ps (run T's own final estimate +2.74 ps) | schematic | loop bench run T at tt, 110 cycles, `signoff sim` at b285714 |
| loop_lock_corners | ≤ 5 ps | tt as loop_lock; 1.62 ps (ss), 2.87 ps (ff) against run A's own run 0 | schematic (tt); behavioural VCO and divider with transistor bias, PFD, pump and filter (ss, ff) | loop bench run A, `signoff sim` at 6c3086d |
| adc_clock | 0 missed edges | 0 at every point, both frequencies | schematic | outbuf bench, 9 points, `signoff sim` at 55bf59c |
| adc_clock_duty | ≤ 5 % | 3.32 % worst (ss −40 °C, 46.68 % at 3.84 GHz) | schematic | the same runs |
| logic_bench | 0 failures | 0 of 65 cases | RTL | logic bench (cocotb, Icarus), `signoff sim` at c05b24c |
| logic_reset | 0 unknown outputs | 0, with SPI reads and ref_b | RTL | the same run |
| logic_lint | 0 warnings | 0 (Verilator -Wall, slang -Weverything) | RTL | the same run |
| ref_spur, ref_spur_mismatch | ≤ −42 dBc | not built yet | | |
| flow_setup, flow_hold, flow_drc, flow_lvs | | not built yet | | |

The reset-to-locked time, the rise of the `locked` flag, is 30.89 µs at
3.84 GHz and 29.68 µs at 4.00 GHz (logic bench at c05b24c). It is longer
than the model's lock time because the flag waits 12 lock windows after
CLOSE.

The lock error is the largest distance over a run's last 20 reference
cycles from its settled value. Run T is the whole transistor loop at tt
from the calibrated vctrl: it is placed at run 0's static offset, runs 20
cycles in lock, takes a 30 ps phase error and runs 110 cycles after it.
It is judged against run 0's static offset, found with C1 held and the
VCO's C(vctrl) on vctrl (+6.30 ps at tt). Run A, the same settling with a
behavioural VCO and divider fitted at ss and ff, is judged against its own
run 0. `make loop CORNER=tt` runs the whole transistor loop from the
logic's preset with a phase error of 0.25 rad or more, and its result is
recorded in the loop document. Each long bench prints a progress line as
each ngspice run starts and ends, in its command.log under build/signoff.

From reset, as the logic starts it, the whole transistor PLL starts the
core in its tank mode and counts every coarse window within 0.12 of the
same code in its own mode, and the search ends inside its bound by
19.8 MHz or more, at tt, ss and ff at 27 and 125 °C and at ff −40 °C
(start-up bench, "Start-up from reset"); the other six points at −40 °C
did not finish within the bench's time-out and are listed in
`signoff/pending`.

The sign-off run of this tree is `.ci/run` on a clean clone of 0338d5e.

The VCO at the 9 points (vco bench, signoff sim at 65158f4): 3463–4446 MHz
over codes 15 to 0 at vmid at tt 27 °C, Kvco 267–336 MHz/V at the lock
points, 0.85–1.05 V differential peak at lock, largest device pair 1.80 V
through start-up, drift 18.9–25.7 MHz from −40 to 125 °C, reach from vmid
at least 103.6 MHz, tail impedance 14–16 Ω at f0 and 119–148 Ω at 2f0. The
phase noise at ss by source (pn bench, the rehearsal at 30e4771): M1/M2
−118.9, coil −120.9, M3/M4 −121.7 dBc/Hz, the FM terms together −118.8.

The documents are "VCO", "VCO phase noise", "Loop model", "Loop bench",
"Start-up from reset", "Olas blocks" (the block budgets and their
figures), "VCO at the crossings of the ranges", "Blocks at the crossings
of the ranges" and "Design review" (each review finding, its fix, its test
and its last result), all in doc/.

What is not met or not built is listed in `signoff/pending`, each with its
figure and run. Among the block budgets: the VCO takes 9.7 mW at tt (7.5 +
0.5 mW), the output buffer 14.25 mW (13 mW), its edges 42.7 ps at tt (40 ps), the divider's delay is 0.641 ns at ss (0.6 ns), the pump's
static offset exceeds its 10 ps design value at ss, ff, the crossings and
with mismatch, and class B and class C of the VCO, compared at one current, differ by
less than 5 % in swing per mA.

## Plots

![VCO tuning by bank code, tt 27 °C](doc/tuning_tt.png)
![Run T at tt: the whole transistor loop from the calibrated vctrl, 30 ps error after 20 cycles in lock](doc/lock_tt.png)
![Transistor loop in lock with a 0.5 ns reference step, tt](doc/step_tt.png)
![VCO phase noise by source, ss](doc/pn_ss.png)

The plots are generated files: `python3 doc/plots.py` draws the tuning
curves and run B's step from the run folders of the vco and loop benches,
and `python3 doc/plot_pn.py` the phase noise by source from the pn bench's
run folder. Each names its run in its title.

## Set-up

Two commands, from the project's root:

    make loop CORNER=tt     # the whole transistor loop from its preset with a phase error, until settled
    make test               # the whole sign-off run, as CI runs it

The project needs the tool `signoff` (the sign-off command on this machine),
ngspice with the SKY130 kit under `$PDK_ROOT`, Icarus Verilog and Verilator,
and Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb (`.ci/run`
installs what is missing). `make test` runs `signoff lock` and `signoff run
signoff/olas.toml`; only a last line of **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints with each bench's CPU seconds and the
run's wall time. `python3 -m pytest tests` tests the project's own
measurements; `.ci/run` runs it before `make test`.

Other targets, each for one corner (tt, ss or ff): `make vco CORNER=ss`
(frequency per bank code, Kvco, amplitude, class B and C, stress, drift,
then the 1 MHz phase noise), `make model CORNER=ff` (bandwidth, peaking,
jitter and lock time from the blocks measured at that corner), `make blocks
CORNER=tt` (the block decks), and `make logic` (the control logic's cocotb
bench and reset test). `make startup` runs the whole transistor PLL from
reset through the band search's coarse windows at 13 points, judged on the
project's own rows in `benches/startup.toml` (hours, not in CI). `make
layout`, `make extract` and `make datasheet` are not built yet and say so.

## Layout of the project

```
cells/     one block a file (olas_*.spice); levels olas_vco, olas_divider, olas_pll
benches/   plain ngspice decks (*.sp), the command benches (vco, pn, model,
           loop, logic, pfd_cp, startup), crossings.toml for the crossings
           of the ranges, startup.toml for the start-up from reset
model/     olas_model.py: loop gain, closed loop, noise by source, lock time
rtl/       olas_ctrl and its parts (SystemVerilog); README.md: the logic's rules
tb/        cocotb bench around the model, Icarus reset test
signoff/   olas.toml, the locked limits files, pending
tests/     pytest of the project's own measurements; cases/ and faults/
doc/       design_review.rst, blocks.md, vco.md, loop.md, model.md,
           phase-noise.md, crossings-*.md, the plots and their generators,
           notes/ (one design failure a note)
```
