# VCO at the crossings of the ranges

The vco bench was run once at each crossing of the specification's ranges,
`signoff sim benches/crossings.toml vco --corner X`, at commit 65158f4 (the
cells of 6c8dd08), schematic with junction areas and wire loads and the real
bias block. The VCO oscillated and the bench measured every point at all
four. ss_cold is the same point as ss at −40 °C, so its figures repeat that
run's.

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | budget |
|---|---|---|---|---|---|
| process, vdd, temperature, passives | ss, 1.71 V, −40 °C, high | ff, 1.71 V, 125 °C, low | ff, 1.89 V, −40 °C, high | ss, 1.71 V, 125 °C, low | |
| cover margin | 446.1 MHz | 284.4 MHz | 452.5 MHz | 275.1 MHz | ≥ 0 |
| least overlap | 204.7 % | 309.5 % | 232.8 % | 298.0 % | ≥ 25 % |
| 4.00 GHz code, vctrl at lock | 3, 0.77 V | 9, 0.93 V | 3, 0.94 V | 9, 0.91 V | |
| Kvco 4.00 / 3.84 GHz | 327 / 290 MHz/V | 334 / 311 MHz/V | 310 / 278 MHz/V | 318 / 285 MHz/V | 225–375 |
| reach up / down | 116.3 / 114.2 MHz | 108.5 / 124.3 MHz | 141.6 / 117.4 MHz | **98.8** / 120.9 MHz | ≥ 101 |
| swing at lock; least at the band's ends | 0.95; 0.92 V | 0.83; 0.79 V | 1.03; 1.00 V | 0.88; 0.82 V | 0.7–1.3 V |
| core current at lock; most at a band end | 4.82; 7.04 mA | 4.20; 4.84 mA | 4.71; 6.55 mA | 5.15; 5.89 mA | |
| start-up from en | 216 ns | 150 ns | 141 ns | 196 ns | 256 ns |
| largest pair in operation / start-up | 1.60 / 1.64 V | 1.59 / 1.62 V | 1.75 / 1.78 V | 1.60 / 1.61 V | 1.89 V |
| conduction of M1, class B / C | 57.4 / 56.5 % | 64.4 / 59.9 % | 56.6 / 55.9 % | 66.0 / 60.1 % | must differ |
| swing per mA, class B / C | 0.195 / 0.197 V/mA | 0.186 / 0.198 V/mA | 0.216 / 0.219 V/mA | 0.159 / 0.171 V/mA | class C higher |
| tail impedance f0 / 2f0 | 16 / 131 Ω | 14 / 125 Ω | 16 / 139 Ω | 14 / 130 Ω | high at 2f0 |
| drift, −40 to 125 °C | 25.3 MHz | 31.6 MHz | 19.7 MHz | 28.0 MHz | ≤ 40 MHz |
| bench CPU (loaded machine) | 858 s | 738 s | 1023 s | 723 s | 300 s |

The class rows were read with class B on its own mirror, at about half
the class-C current; the VCO document gives both classes at one current
at the 9 points, not rerun at the crossings.

Listed, not mended: the reach up at ss_rc_low (98.8 MHz, pending
vco_reach_ss_rc_low), the small difference between class B and class C at
every crossing (vco-class-bc-difference), and the bench's CPU time.

The ss_rc_low crossing was run again on the cells of 093d13f (the vco
level's varactor gate resistors at 4 kOhm), `signoff sim benches/crossings.toml
vco --corner ss_rc_low`, 493 CPU-s. It read the same reach, 98.77 MHz up
and 120.88 MHz down, with cover margin 275.1 MHz, least overlap 298.0 %,
lock at code 9 and 0.908 V, swing 0.88 V at the lock and 0.82 V at least,
and start-up 196 ns. The attempts on the reach are in
vco-reach-over-temperature.

