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
- L1's tap from a native-device follower at 0.68 vdd, whose gate is a
  replica filtered by 90 kOhm and 30 pF, with a follower amplifier that
  charges the filter while en is low;
- the amplitude detector (followers on the tank against a replica 0.3 V
  above L1's tap) and the loop's OTA on Mt's gate;
- the varactor ladder (30 pF on each tap, weighted for temperature) and the
  class select (the bias's vint against 0.528 vdd).

## Operation

The bias comes up first, and while en is low the precharge follower copies
the replica onto the rail's filter, so L1's tap stands at its working level
when the logic raises en (Start-up from reset). vint_c follows 128 ns after
en. In class B Mt mirrors a 30 uA diode (2.4 mA) and L3's tap is high, so
the core starts at once and the drains run into triode at the swing's
peaks. In class C the tap drops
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
| conduction of M1, class B / C | not measured | 55.9-67.9 % / 56.5-59.5 %, class B at half the current | must differ |
| swing per mA, class B / C | 0.210 / 0.206 V/mA (tt) | 0.167-0.201 / 0.184-0.203 V/mA, class B at half the current | class C higher |
| tail impedance at f0 / 2f0 | notch at about 7.2 GHz | 14.0-16.2 / 119-148 Ohm | high at 2f0 |
| drift at the 4.00 GHz code and vmid, -40 to 125 C | about 80 MHz | 18.9-25.7 MHz | <= 40 MHz |
| reach from vmid, least of the lock codes | 115 MHz (tt) | 103.6 MHz up (ss 125 C), 104.4 MHz down (ff -40 C) | >= 101 MHz |
| Kvco at 4.00 GHz | 323 MHz/V (tt) | 294-336 MHz/V | 225-375 MHz/V |
| Kvco at 3.84 GHz | 283 (tt); 218 MHz/V at ff 125 C | 267-310 MHz/V | 225-375 MHz/V |
| start-up from en | 183 ns (tt) | 136-218 ns | within 5 % by 256 ns |
| first count window's error | - | 1.1-6.5 MHz | |
| bench CPU a point | 9.2 minutes (17 processes) | 653-1541 s (one process, loaded machine) | 5 minutes |

The class figures of this table were read with class B on its own mirror
(2.4 mA in Mt, about half the class-C current) and over fixed windows; the
next section gives them at one current and settled. The crossings are in
VCO at the crossings of the ranges.

## Settled readings, class B at the class-C current

A settled reading is taken from a transient that runs on 10 ns at a time
until two successive windows agree, at most 20 windows. The deck ends the
run when its own estimates (mean |vd|, the core's and the VCO's mean
currents) agree within 0.3 %. The bench then reads the swing, both
currents and M1's conduction from the last two windows, which open and
close on rising crossings, and fails, naming the reading, when any two
differ by more than 0.5 %. The lock run holds at least 4 windows, so the
drift at the corner's temperature is still read from it.

Class B is read in the same transient as the settled class-C lock run: at
its end vint_c falls, and the tail source's gate is held by the bench
where the core draws the class-C current. At the class-C gate voltage
class B draws about 5 % more, because its tail stands 0.39 V higher, so
the gate is moved by a secant step at each window until the current is
within 0.25 %. The bench fails when the two classes' currents read more
than 1 % apart. M1's conduction (share of the cycle above 10 % of its
peak) is taken through a cubic spline, because straight lines between 20
samples a cycle read about a point wide.

`signoff sim signoff/olas.toml vco --corner C` for C in tt, ss, ff (the
three temperatures each, one point at a time), at commit efc300a,
schematic:

| point | core mA, C / B | conduction C / B | swing per mA C / B | per mA, C over B | least swing at the band's ends | windows: lock, class B, code 0, code 15 |
|---|---|---|---|---|---|---|
| tt -40 C | 4.92 / 4.91 | 55.3 / 55.0 % | 0.203 / 0.196 V/mA | +3.8 % | 0.983 V | 8, 8, 8, 7 |
| tt 27 C | 4.94 / 4.95 | 56.2 / 56.6 % | 0.195 / 0.189 V/mA | +3.4 % | 0.928 V | 6, 7, 9, 8 |
| tt 125 C | 4.68 / 4.67 | 58.2 / 58.8 % | 0.192 / 0.187 V/mA | +2.6 % | 0.830 V | 8, 5, 7, 7 |
| ss -40 C | 4.81 / 4.81 | 56.0 / 55.5 % | 0.197 / 0.192 V/mA | +2.5 % | 0.917 V | 9, 11, 16, 11 |
| ss 27 C | 4.92 / 4.93 | 56.8 / 56.9 % | 0.186 / 0.183 V/mA | +1.9 % | 0.844 V | 8, 6, 10, 8 |
| ss 125 C | 4.55 / 4.56 | 58.8 / 59.0 % | 0.184 / 0.181 V/mA | +1.6 % | **0.690 V** (code 15) | 6, 8, 6, 12 |
| ff -40 C | 5.17 / 5.16 | 55.7 / 49.6 % | 0.202 / 0.192 V/mA | +5.0 % | 1.036 V | 5, 8, 4, 5 |
| ff 27 C | 5.05 / 5.05 | 56.5 / 56.3 % | 0.200 / 0.191 V/mA | +4.4 % | 0.991 V | 5, 7, 5, 6 |
| ff 125 C | 4.78 / 4.78 | 57.9 / 59.1 % | 0.199 / 0.191 V/mA | +4.0 % | 0.911 V | 6, 5, 6, 5 |

At one current the two classes are nearly the same oscillator. Class C
changes M1's conduction by -1.1 to +0.5 points at eight points and raises
the swing per mA by 1.6-5.0 %, against the 1.3 times that a class-C mode
should give (the design review, R-22). At ff -40 C class B reads 6 points
narrower only because its drains run into triode at the current's peak:
M1's current dips from 3.6 mA to 0.16 mA in the middle of each pulse,
under the 10 % threshold, so the notch counts as off. The comparison at
half the current (the table above, and the note vco-class-bc-difference)
showed class C 8.4 points narrower at ss 125 C, and most of that was the
current. bank_cover and bank_overlap are unchanged by the new runs, whose
deck differs from the table's only by the class-B hold (bench at d41d3aa
against efc300a: 467.47 / 467.47 MHz and 266.84 / 266.83 % at tt 27 C,
456.02 / 456.02 MHz and 218.06 / 218.06 % at ss 125 C, 313.65 / 313.65
MHz and 312.55 / 312.56 % at ff -40 C). The least swing at the band's
ends moved from 0.687 to 0.690 V at ss 125 C and from 1.037 to 1.036 V at
ff -40 C; the bench's CPU is in the note vco-bench-cpu.

The band's end at ss 125 C still rises slowly: code 15 at 0.4 V settles
on the 12th window, with the deck's estimate (mean |vd|) rising 0.40, 0.31
and 0.17 % over the last three, so about 2-4 mV more would follow and the
swing stays under 0.7 V. Two windows within 0.5 % leave up to about 1.4 %
to go where the time constant is 32 ns.

## Open

At the 9 points drift, stress, Kvco and reach now hold (notes vco-drift,
vco-stress-ff, vco-reach-over-temperature keep the attempts). Still open,
each with its note: the class B/C difference (vco-class-bc-difference), the
swing at the band's end at ss 125 C and the VCO's power at tt
(vco-current-and-swing-at-band-ends), the reach up at the ss_rc_low
crossing (98.8 MHz, VCO at the crossings of the ranges), and the bench's
CPU time (vco-bench-cpu), 270-397 s a point at efc300a on a machine
shared with other benches, against its 5-minute budget.

The bench reads the drift at the corner's own temperature from the settled
run at the 4.00 GHz code, which is the same transient as a separate drift
run, so only the other two temperatures get runs of their own.

The bench runs three ngspice decks one after the other. The first holds
the start-up and writes the reset code's operating point. The second holds
the 52 table and Kvco points, which start Newton from that operating point
as nodesets (9 iterations against about 880 of gmin stepping). The third
holds the settled, reference and drift runs and the tail impedance, which
solve their own operating points as before, because the last digits of a
nodeset's solution moved their steps at ff -40 C. Class B goes on from the
lock run's end, so it needs no operating point or kick of its own. Its
pauses print two lines that the shared runner takes for a failure, so the
bench runs this deck itself and allows exactly the pauses its settle lines
account for.
