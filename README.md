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

@@RESULTS@@

## Plots

![VCO tuning by bank code, tt 27 °C](doc/tuning_tt.png)
![Lock transient of the transistor loop, tt](doc/lock_transient.png)
![VCO phase noise by source, ss](doc/pn_ss.png)

The plots are generated files: `python3 doc/plots.py` draws the tuning
curves and the lock transient from the run folders of the vco and loop
benches (or from the committed `doc/lock_transient_tt.csv`), and
`python3 doc/plot_pn.py` the phase noise from the pn bench's run folder.
Each names its run in its title.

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
