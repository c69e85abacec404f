# VCO

The VCO is the nested-gm core of the specification: M1/M2 (nfet_01v8_lvt,
48 um) with their drains on the tank coil L1 and their gates on the far side
of the gate coil L3, and M3/M4 (32 um) cross-coupled on L3 (k13 0.8). The
tank carries four staggered groups of pfet_01v8 varactors and a 4-bit binary
MIM bank. Around the core, the vco level holds:

- the tail tank: L4 (0.6 nH, k14 = k34 = 0.25) with CH across it, and Ct
  under it, so the tail sees a high impedance at 2f0;
- the core's current source Mt at the foot of the tail tank, set by the
  amplitude loop;
- L3's tap at 1.3 times the bias's vint (1.43 V in class B, 1.04 V in class
  C at 1.8 V), from a regulator that sources and sinks, reached through a
  100 Ohm resistor;
- L1's tap from a native-device follower at 0.68 vdd;
- the amplitude detector (followers on the tank against a replica 0.3 V
  above L1's tap) and the loop's OTA on Mt's gate;
- the varactor ladder (30 pF on each tap, weighted for temperature) and the
  class select (the bias's vint against 0.528 vdd).

## Operation

The logic raises en, then vint_c 128 ns later. In class B Mt mirrors a
30 uA diode (2.4 mA) and L3's tap is high, so the core starts at once and
the drains run into triode at the swing's peaks. In class C the tap drops
by 0.39 V, the tail follows it, and the loop takes Mt's gate from the
mirror's voltage to hold about 0.8 V differential peak. The swing is settled
within 5 % 157-254 ns after en at the 9 points.

The noise of the varactor gates and taps, L3's tap and the bias's vint, the
rail, and the loop's nodes (vt, tr, pk, rp, vdr) frequency-modulates the
VCO; the level lists them by name for the phase-noise estimate.

## Figures before and after

First landing: `signoff sim signoff/olas.toml vco --corner tt --at temp=27`
and the design review (R-1 to R-5, R-17, DR-2 to DR-5). This design: the
vco bench at the 9 points, `signoff sim signoff/olas.toml vco --corner C`
for C in tt, ss, ff (each at -40, 27, 125 C), schematic with junction
areas and wire loads.

| figure | first landing | this design | budget |
|---|---|---|---|
| bank_cover (least) | 445.5 MHz at tt 27 C | 284.7 MHz (ff 125 C); 431-470 at ss and tt | >= 0 |
| bank_overlap (least) | 261 % at tt 27 C | 121.9 % (ss 125 C) | >= 25 % |
| range at tt 27 C, vmid | 3480-4452 MHz | 3469-4469 MHz | 3.45-4.45 GHz |
| step at 4 GHz, tt 27 C | 70 MHz | 80 MHz | about 60-70 MHz |
| swing at the 4.00 GHz lock | 0.94 V (tt); 0.57 V at ss 125 C | 0.76-0.97 V | 0.7-1.3 V |
| swing at the band's ends | 0.31 V at ss 125 C, code 15 | 0.65 V (ff 125 C), 0.69 V (ss -40 C), 0.74-0.99 elsewhere | 0.7-1.3 V |
| core current at the 4.00 GHz lock | 4.0 mA (tt); 2.85-5.43 mA | 3.47-4.69 mA (4.69 at ss 125 C) | about 4.5 mA at ss |
| VCO supply current at lock, tt 27 C | - | 4.04 mA (7.3 mW) | 7.5 + 0.5 mW |
| largest terminal pair, in operation | Vds 2.01, Vgd 2.06 V (ff -40 C) | 1.90 V drain to vss (ff 125 C); 1.82 V elsewhere at most | 1.89 V |
| largest terminal pair, start-up | not measured | 2.03 V drain to vss (ff 125 C); bank switch gate 1.894 V at ff | 1.89 V |
| conduction of M1, class B / C | not measured (R-2) | 55-65 % / 55-59 % | must differ |
| swing per mA, class B / C | 0.210 / 0.206 V/mA (tt) | 0.197-0.228 / 0.207-0.234 V/mA | class C higher |
| tail impedance at f0 / 2f0 | notch at about 7.2 GHz | 14-16 / 118-164 Ohm | high at 2f0 |
| drift, -40 to 125 C | about 80 MHz | 49-57 MHz | <= 40 MHz |
| reach from vmid, least of the lock codes | 115 MHz (tt) | 62 MHz up (ss 125 C), 91 MHz down (ff -40 C) | >= 101 MHz |
| Kvco at 4.00 GHz | 323 MHz/V (tt) | 250-326 MHz/V | 225-375 MHz/V |
| Kvco at 3.84 GHz | 283 (tt); 218 MHz/V at ff 125 C | 204 (tt 125 C), 216 (ff -40 C), 245-285 elsewhere | 225-375 MHz/V |
| start-up from en | 183 ns (tt) | 157-254 ns | within 5 % by 256 ns |
| bench CPU a point | 9.2 minutes (17 processes) | 151-209 s (one process) | 3 minutes |

## Open

Each has its note with the runs and attempts: drift (vco-drift), reach and
Kvco at 3.84 GHz over temperature (vco-reach-over-temperature), the class
B/C difference (vco-class-bc-difference), drain stress at ff 125 C
(vco-stress-ff), current at ss and the swing at the band's ends
(vco-current-and-swing-at-band-ends). The bench's CPU time is over its
3-minute budget at the cold points (202-209 s at tt and ff -40 C).
