# Olas: a 3.84/4.00 GHz sampling-clock PLL on SKY130

Olas is the sampling clock of a 4 GS/s direct-sampling receiver ADC: an
integer-N charge-pump PLL on SKY130 (1.8 V ±5 %, −40 to 125 °C), designed at
transistor level. A 120 or 125 MHz reference with N = 32 gives 3.84 or
4.00 GHz. Its VCO is a class-B/C nested-gm LC oscillator with coupled tail
filtering and a 4-bit MIM bank; the rest is a tri-state PFD, a
current-steering pump, a passive filter, a CML and TSPC divider, a
constant-gm bias with a V/R reference, and a CML-to-CMOS output buffer into
the ADC's clock pins. SystemVerilog control logic (not built yet) will start,
calibrate and watch it.

```
 ref_a ─┐  ┌──────── control logic (SystemVerilog, clk = ref/2; not built yet) ──┐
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

@RESULTS@

## Set-up

Two commands, from the project's root:

    make loop CORNER=tt     # the whole transistor loop: preset code, 0.5 ns reference step, lock
    make test               # the whole sign-off run (what CI runs through .ci/run)

The project needs the tool `signoff` (the sign-off command on this machine),
ngspice with the SKY130 kit under `$PDK_ROOT`, and Python 3 with NumPy,
SciPy and Matplotlib (`.ci/run` installs those). `make test` runs
`signoff run signoff/olas.toml`; only a last line of **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

Other targets: `make vco CORNER=ss` (frequency per bank code, Kvco,
amplitude, current, start-up and device stress), `make blocks CORNER=tt`
(the block decks). `make model`, `make layout extract` and `make datasheet`
are not built yet and say so.

## Layout of the project

```
cells/     one block a file (olas_*.spice); levels olas_vco, olas_divider, olas_pll
benches/   plain ngspice decks (*.sp), the command benches vco.py and loop.py,
           behavioural.spice (the behavioural blocks of the first loop)
model/     olas_model.py: the loop's linear equations
rtl/       the control logic's rules (the logic is not built yet)
signoff/   olas.toml, olas.limits.toml (locked copy), pending
docs/      review.md (design-review findings and their tests), notes/ (one
           design failure a note), plots.py and its PNGs
```
