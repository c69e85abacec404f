# VCO at the crossings of the ranges

The vco bench was run once at each crossing of the specification's ranges,
`signoff sim benches/crossings.toml vco --corner X`, schematic with junction
areas and wire loads, the real bias block. The VCO oscillated and the bench
measured every point at all four; the rows' figures keep their margin. The
misses are those of the 9 corner points, with their notes.

| figure | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | budget |
|---|---|---|---|---|---|
| process, vdd, temperature, passives | ss, 1.71 V, -40 C, high | ff, 1.71 V, 125 C, low | ff, 1.89 V, -40 C, high | ss, 1.71 V, 125 C, low | |
| cover margin | 469.8 MHz | 269.2 MHz | 459.2 MHz | 256.3 MHz | >= 0 |
| least overlap | 199.9 % | 227.7 % | 182.1 % | 178.0 % | >= 25 % |
| Kvco 4.00 / 3.84 GHz | 326 / 285 MHz/V | 307 / 259 MHz/V | 295 / 262 MHz/V | 260 / 224 MHz/V | 225-375 |
| reach up / down | 134 / 109 MHz | 86 / 114 MHz | 146 / 110 MHz | 71 / 108 MHz | >= 101 |
| swing at lock; least at the band's ends | 0.78; 0.69 V | 0.71; 0.60 V | 0.83; 0.81 V | 0.98; 0.80 V | 0.7-1.3 V |
| core current at lock | 3.58 mA | 3.13 mA | 3.34 mA | 5.07 mA | about 4.5 mA at ss |
| start-up from en | 254 ns | 168 ns | 147 ns | 183 ns | 256 ns |
| largest pair in operation / start-up | 1.50 / 1.71 V | 1.72 / 1.76 V | 1.73 / 1.89 V | 1.64 / 1.71 V | 1.89 V |
| conduction, class B / C | 57.6 / 55.9 % | 59.8 / 59.4 % | 55.5 / 55.4 % | 62.6 / 57.5 % | must differ |
| tail impedance f0 / 2f0 | 16 / 140 Ohm | 14 / 126 Ohm | 16 / 149 Ohm | 14 / 134 Ohm | high at 2f0 |
| drift, -40 to 125 C | 56.9 MHz | 66.9 MHz | 46.9 MHz | 62.0 MHz | <= 40 MHz |
| bench CPU | 180 s | 162 s | 208 s | 159 s | 180 s |

Listed, not mended: reach up at ff_hot_low and ss_rc_low, Kvco at 3.84 GHz
at ss_rc_low (224 MHz/V), the swing at the band's ends at ff_hot_low
(0.60 V) and ss_cold (0.69 V), the current at ss_rc_low and the drift at
all four; the bank switch's gate sees the supply (1.891 V) at start-up at
ff_rc_high. Each is one of the open items in the VCO's notes.
