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
| bank_cover | ≥ 0 MHz | 304.9 MHz least (ff 125 °C), 446–473 MHz at tt and ss | schematic | vco bench, 9 points, `signoff sim` at 07cb105 (7 points) and cdfc8f0 (tt 27 °C, ff −40 °C), the cells of 665f22a |
| bank_overlap | ≥ 25 % | 204.7 % least (ss −40 °C) | schematic | the same runs |
| vco_phase_noise (ss) | ≤ −106 dBc/Hz | −113.6 dBc/Hz at 1 MHz, 4.00 GHz (an estimate: ISF and .noise) | schematic | pn bench, ss, sign-off rehearsal at 30e4771 (`.ci/run` on a clean clone; the same cells and pn bench as now) |
| bandwidth | 1.5–4.5 MHz | 2.57–3.46 MHz | model | model bench, 9 points, `signoff sim` at 33735f4 (tt 27, ss 125, tt 125, ff −40 °C) and 07cb105 (the other five), each the same to its printed digit as the table in doc/model.md |
| peaking | ≤ 2 dB | 1.42 dB most (ff −40 °C) | model | the same runs |
| jitter (10 kHz–60 MHz) | ≤ 1.5 ps | 0.260–0.469 ps | model | the same runs |
| lock_time | ≤ 12 µs | 9.06 µs most (ss 125 °C) | model | the same runs |
| power (tt) | ≤ 32 mW | 28.38 mW (by block in the rehearsal at 30e4771, 28.37 mW: buffer 14.26, VCO 9.38, divider 3.34, bias 0.67, pump 0.66, PFD 0.06) | schematic | loop bench run B, tt, `signoff sim` at 801defe |
| loop_count | 0 | 0 at tt, ss and ff (16 fb periods each) | schematic | loop bench run B, `signoff sim` at 801defe (tt), 012b9c8 (ff) and 07cb105 (ss) |
| step_agreement | ≤ 20 % | 5.45 % (tt), 11.21 % (ss), 4.04 % (ff) | schematic against model | the same runs |
| loop_lock (tt) | ≤ 5 ps | 1.19 ps (against run 0's static offset +0.74 ps; run T's own final estimate +2.38 ps) | schematic | loop bench run T at tt, 70 cycles, `signoff sim` at 801defe |
| loop_lock_corners | ≤ 5 ps | tt as loop_lock; 0.85 ps (ss), 1.81 ps (ff) | schematic (tt); behavioural VCO and divider with transistor bias, PFD, pump and filter (ss, ff) | loop bench run A, 80 cycles, the same runs |
| logic_bench | 0 failures | 0 failures | RTL | logic bench (cocotb, Icarus), sign-off rehearsal at f62aa06 (`.ci/run` on a clean clone; the RTL is unchanged since) |
| logic_reset | 0 unknown outputs | 0 | RTL | the same run |
| ref_spur, ref_spur_mismatch | ≤ −42 dBc | not built yet | | |
| flow_setup, flow_hold, flow_drc, flow_lvs | | not built yet | | |

The lock error is the largest distance over a run's last 20 reference
cycles from its settled value. Run T (the whole transistor loop at tt, from
the preset code and a vctrl its own deck measures, the pump's sources
settled and the reference 30 ps ahead of run 0's offset, 70 cycles) is
judged against run 0's static offset, the offset of a loop started in lock.
Run A (the same start with a behavioural VCO and divider fitted at ss and
ff) is judged against its own final value, because its fb edge is not the
transistor divider's. The static offset is +0.74 ps at tt, +0.81 ps at ss
and −1.32 ps at ff (run 0).

The last whole sign-off rehearsal (`.ci/run` on a clean clone of f62aa06)
ended SIGNOFF FAIL on loop_lock alone, with both faults caught. That tree
had a faster divider, on which run T read 8.11 ps, and a buffer mended for
ss at −40 °C with high passives. Both cells were put back to those of
665f22a after it (doc/loop.md), so the table above is from `signoff sim`
runs on the cells now in place. The rehearsal took 4551 s and printed
358.5 CPU-minutes.

The VCO at the 9 points (vco bench, signoff sim at 65158f4): 3463–4446 MHz
over codes 15 to 0 at vmid at tt 27 °C, Kvco 267–336 MHz/V at the lock
points, 0.85–1.05 V differential peak at lock, largest device pair 1.80 V
through start-up, drift 18.9–25.7 MHz from −40 to 125 °C, reach from vmid
at least 103.6 MHz, tail impedance 14–16 Ω at f0 and 119–148 Ω at 2f0. The
phase noise at ss by source (pn bench, the rehearsal at 30e4771): M1/M2
−118.9, coil −120.9, M3/M4 −121.7 dBc/Hz, the FM terms together −118.8. The documents: doc/vco.md,
doc/phase-noise.md, doc/model.md, doc/loop.md, doc/blocks.md (the block
budgets and their figures), doc/crossings-vco.md and
doc/crossings-blocks.md (the crossings of the ranges), and
doc/design_review.rst (each review finding, its fix, its test and its
last result).

What is not met or not built is listed in `signoff/pending`, each with its
figure and run. Among the block budgets: the VCO takes 9.7 mW at tt (7.5 +
0.5 mW), the output buffer 14.31 mW (13 mW) and it fails at ss −40 °C with
high passives, the divider's delay is 0.641 ns at ss (0.6 ns), the pump's
static offset exceeds its 10 ps design value at ss, ff, the crossings and
with mismatch, and class B and class C of the VCO differ too little.

## Plots

![VCO tuning by bank code, tt 27 °C](doc/tuning_tt.png)
![Transistor loop from the preset with a 30 ps phase error, run T, tt](doc/lock_tt.png)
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
CORNER=tt` (the block decks), and `make logic` (the control logic's
cocotb bench and reset test). `make layout`, `make extract` and `make
datasheet` are not built yet and say so.

## Layout of the project

```
cells/     one block a file (olas_*.spice); levels olas_vco, olas_divider, olas_pll
benches/   plain ngspice decks (*.sp), the command benches (vco, pn, model,
           loop, logic, pfd_cp), crossings.toml for the crossings of the ranges
model/     olas_model.py: loop gain, closed loop, noise by source, lock time
rtl/       olas_ctrl and its parts (SystemVerilog); README.md: the logic's rules
tb/        cocotb bench around the model, Icarus reset test
signoff/   olas.toml, the locked limits files, pending
tests/     pytest of the project's own measurements; cases/ and faults/
doc/       design_review.rst, blocks.md, vco.md, loop.md, model.md,
           phase-noise.md, crossings-*.md, the plots and their generators,
           notes/ (one design failure a note)
```
