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
vco bench at the 9 points, `signoff sim signoff/olas.toml vco --corner C
--at temp=T` for C in tt, ss, ff and T in -40, 27, 125, at commit 65158f4
(the cells of 6c8dd08), schematic with junction areas and wire loads. The
machine ran other benches beside each point, so the CPU figures are those of
a loaded machine.

| figure | first landing | this design | budget |
|---|---|---|---|
| bank_cover (least) | 445.5 MHz at tt 27 C | 304.9 MHz (ff 125 C); 446-473 at ss and tt | >= 0 |
| bank_overlap (least) | 261 % at tt 27 C | 204.7 % (ss -40 C) | >= 25 % |
| range at vmid, codes 15 to 0, tt 27 C | 3480-4452 MHz | 3463-4446 MHz | 3.45-4.45 GHz |
| step at 4 GHz | 70 MHz (tt) | 59-72 MHz | about 60-70 MHz |
| 4.00 GHz code, vctrl at lock | 6, 0.92 V (tt) | 3-8, 0.77-1.01 V | |
| swing at the 4.00 GHz lock | 0.94 V (tt); 0.57 V at ss 125 C | 0.85-1.05 V | 0.7-1.3 V |
| swing at the band's ends | 0.31 V at ss 125 C, code 15 | 0.687 V (ss 125 C, code 15 at 0.4 V); 0.83-1.04 V elsewhere | 0.7-1.3 V |
| core current at the 4.00 GHz lock | 4.0 mA (tt); 2.85-5.43 mA | 4.60-5.19 mA | about 4.5 mA at ss |
| VCO supply current at lock | - | 4.94-5.74 mA; 5.39 mA (9.7 mW) at tt 27 C | 7.5 + 0.5 mW at tt |
| largest terminal pair, in operation | Vds 2.01, Vgd 2.06 V (ff -40 C) | 1.75 V (core, ff 125 C) | 1.89 V |
| largest terminal pair, start-up | not measured | 1.80 V (core, ff -40 C), bank switch 1.79 V | 1.89 V |
| conduction of M1, class B / C | not measured | 55.9-67.9 % / 56.5-59.5 % | must differ |
| swing per mA, class B / C | 0.210 / 0.206 V/mA (tt) | 0.167-0.201 / 0.184-0.203 V/mA | class C higher |
| tail impedance at f0 / 2f0 | notch at about 7.2 GHz | 14.0-16.2 / 119-148 Ohm | high at 2f0 |
| drift at the 4.00 GHz code and vmid, -40 to 125 C | about 80 MHz | 18.9-25.7 MHz | <= 40 MHz |
| reach from vmid, least of the lock codes | 115 MHz (tt) | 103.6 MHz up (ss 125 C), 104.4 MHz down (ff -40 C) | >= 101 MHz |
| Kvco at 4.00 GHz | 323 MHz/V (tt) | 294-336 MHz/V | 225-375 MHz/V |
| Kvco at 3.84 GHz | 283 (tt); 218 MHz/V at ff 125 C | 267-310 MHz/V | 225-375 MHz/V |
| start-up from en | 183 ns (tt) | 136-218 ns | within 5 % by 256 ns |
| first count window's error | - | 1.1-6.5 MHz | |
| bench CPU a point | 9.2 minutes (17 processes) | 653-1541 s (one process, loaded machine) | 5 minutes |

Class B and class C differ little: at ss 125 C class C narrows M1's
conduction by 8.4 points and raises the swing per mA by 10 %, but at
ff -40 C class C conducts 1.7 points longer and gains 2 % (note
vco-class-bc-difference). The crossings are in VCO at the crossings of the
ranges.

## Open

At the 9 points drift, stress, Kvco and reach now hold (notes vco-drift,
vco-stress-ff, vco-reach-over-temperature keep the attempts). Still open,
each with its note: the class B/C difference (vco-class-bc-difference), the
swing at the band's end at ss 125 C and the VCO's power at tt
(vco-current-and-swing-at-band-ends), the reach up at the ss_rc_low
crossing (98.8 MHz, VCO at the crossings of the ranges), and the bench's
CPU time (vco-bench-cpu), 389.6 s at tt 27 C and 600.0 s at ff -40 C
with nodesets in the table's deck (cdfc8f0), on a machine shared with
other benches, against its 5-minute budget.

The bench reads the drift at the corner's own temperature from the settled
run at the 4.00 GHz code, which is the same transient as a separate drift
run, so only the other two temperatures get runs of their own.

The bench runs three ngspice decks one after the other. The first holds
the start-up and writes the reset code's operating point. The second holds
the 52 table and Kvco points, which start Newton from that operating point
as nodesets (9 iterations against about 880 of gmin stepping). The third
holds the settled, class B, reference and drift runs and the tail
impedance, which solve their own operating points as before, because the
last digits of a nodeset's solution moved their steps at ff -40 C.
