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

Figures from the runs named beside them; `signoff run` is the whole sign-off
(`make test`, as CI runs it), `signoff sim ... BENCH --corner C` one bench
at one corner. The specification's rows first, then the block figures.

| row | limit | result | run |
|---|---|---|---|
| loop_lock (transistor loop, tt) | ≤ 5 ps | **0.97 ps** (settled in 1.06 µs after a 0.5 ns step) | `signoff run` (`make test` on a clean clone, 2026-12-21), loop bench, tt |
| power (transistor loop in lock, tt) | ≤ 32 mW | **25.26 mW** | `signoff run` (`make test` on a clean clone, 2026-12-21), loop bench, tt |
| bank_cover (9 corner–temperature points) | ≥ 0 MHz | **252.8 MHz** least (ff 125 °C); 271.6–497.4 MHz elsewhere | `signoff run` (`make test` on a clean clone, 2026-12-21), vco bench |
| bank_overlap (9 points) | ≥ 25 % | **183.6 %** least (ss 125 °C) | `signoff run` (`make test` on a clean clone, 2026-12-21), vco bench |
| vco_phase_noise, jitter, lock_time, bandwidth, peaking, ref_spur, step_agreement | | not built yet (pending) | |

The transistor loop also locks at ss and ff (no row of its own until
step_agreement; loop bench with its final preset, `signoff sim
signoff/olas.toml loop --corner C`, 2026-12-21): ss lock_err 1.29 ps, static
offset +7.4 ps, settled in 1.10 µs, 20.1 mW (code 4, vctrl 0.80 V); ff
0.01 ps, −6.3 ps, 1.06 µs, 31.1 mW (code 8, vctrl 0.90 V). The same command at
tt repeats the sign-off run's figures.
| logic_bench, flow_setup, flow_hold, flow_drc, flow_lvs | | not built yet (pending) | |

That run ended SIGNOFF OPEN: loop_lock, power, bank_cover and
bank_overlap passed, and everything not met or not built is listed in
`signoff/pending`, with its reason. The block figures below are from the
block decks (`signoff sim`, run while the blocks were designed) and from
that run's benches.

| block figure at tt | value | budget | run |
|---|---|---|---|
| power per block in lock (mW): VCO, divider, buffer, bias, pump, PFD | 6.93, 3.21, 13.90, 0.66, 0.50, 0.06 | 7.5+0.5, 4.5, 13, 0.7, 1 (PFD and pump) | `signoff run`, loop bench, tt |
| static ref–fb offset in lock | +1.64 ps | ≤ 10 ps (design) | `signoff run`, loop bench, tt |
| preset: code, vctrl at lock, Kvco | 6, 0.917 V, 320 MHz/V | Kvco 225–375 MHz/V | `signoff run`, loop bench, tt |
| VCO range over codes at vmid | 3482–4502 MHz, step 70 MHz at 4 GHz | 3.45–4.45 GHz | `signoff run`, vco bench, tt 27 °C |
| VCO amplitude, core current, start-up from en | 0.92 V diff peak, 4.00 mA, 183 ns | 0.7–1.3 V, 3.5–4.5 mA | same run |
| VCO largest Vds, Vgs, Vgd over the cycle | 1.83, 1.14, 1.79 V | ≤ 1.89 V | same run |
| divider ratio, delay, CML and CMOS power | 32, 0.42 ns, 2.45 mW, 0.90 mW | 32, ≤ 0.6 ns, 3, 1.5 mW | `signoff sim ... divider --corner tt` |
| PFD reset pulse, pump mismatch (0.4 V to vdd − 0.4 V) | 0.36–0.42 ns, 0.50 % | 0.25–0.6 ns, ≤ 2 % | `signoff sim ... pfd_cp --corner tt` |
| hold: output resistance, precharge of vctrl and c1 to 5 mV | 301 Ω, 116 ns | ≤ 0.5 kΩ | same |
| bias: ready from en, iref, ivco, Icp·R spread over corners | 112 ns, 19.98 µA, 99.7 µA, −5.5/+5.4 % | ≤ 0.4 µs, ±10 % | `signoff sim ... bias --corner C` |
| output buffer: 20–80 % edges, duty, power | 38.7/35.4 ps, 50.4 %, 13.90 mW | ≤ 40 ps, 50 ± 3 %, 13 mW | `signoff sim ... outbuf --corner tt` |

Misses against block budgets (each in `signoff/pending`): VCO amplitude
0.57 V at ss 125 °C and device stress 2.06 V at ff −40 °C (the core current
follows the V/R reference's corner spread), VCO drift about 80 MHz over
temperature, output buffer 0.9 mW over its budget.

![tuning](doc/tuning_tt.png)
![lock](doc/lock_tt.png)

The two plots are generated files: `python3 doc/plots.py` draws them from
the vco and loop benches' run folders of that `signoff run` (tt 27 °C).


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
doc/      review.md (design-review findings and their tests), notes/ (one
           design failure a note), plots.py and its PNGs
```
