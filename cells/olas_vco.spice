* olas_vco: the VCO level (.included by the benches, not a leaf): core, coils,
* the core's current source (mirror of the bias's ivco, by bank code), the
* tail filter, the vint driver and decoupling.
* Ports: outp outn vctrl b3 b2 b1 b0 en vdd vss ivco vint
*   ivco  100 uA sourced by the bias (V/R) into the diode here
*   vint  reference level from the bias (class B while vint_c = 0, class C
*         after); drives only the driver's input gate
* en = 0: mirror gates pulled to vss (no core current), driver off.
.subckt olas_vco outp outn vctrl b3 b2 b1 b0 en vdd vss ivco vint

Xcore outp outn gp gn tail vctrl b3 b2 b1 b0 en vintd vdd vss olas_vco_core
* L1's tap on vdd: the current source is the nfet under the tail
Xcoil outp outn vdd gp gn vintd tail vtail olas_coils

* ---- tail filter: L4 (0.6 nH, in the coils) from tail to vtail and CH
* from vtail to vss resonate in series at 2f0 = 8 GHz, so the tail is held
* at 2f0 (the class-C current pulses return there) while the nfet below
* sets the DC current.  CH + Mt's drain (~0.25 pF) = 0.66 pF.
XCH vtail vss sky130_fd_pr__cap_mim_m3_1 w=14 l=15

* ---- core current source: mirror of ivco, 39x to 67x by bank code ----
* diode: 100 uA at Vgs ~0.58 V (0.18 V overdrive), L 0.5 for matching
XMd ivco ivco vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* RC on the mirror gate: 5 kOhm with the legs' ~3 pF of gate (no added C),
* ~15 ns: the mirror is up well inside the VCO state's 0.25 us, and the
* bias's noise above ~10 MHz is kept off the tail.  (20 kOhm with 2 pF more
* took ~100 ns; see the notes.)
XRf ivco ng vss sky130_fd_pr__res_high_po_0p35 l=5.4
* tail source: legs 39x..67x the diode's width, 0.18 V overdrive
* (vtail >= 0.25 V); the legs run at Vds ~0.3 V against the diode's 0.7 V
* and lose ~20 % to channel-length modulation and the switch, hence 1.25x.
* The tank's Rp grows as f^2 (coil Q set at 4 GHz, R fixed), so the current
* falls with the frequency: I = 3.1 mA + code x 0.135 mA as measured at tt
* (4.0 mA at code 6, which locks 4.00 GHz at tt), which holds the amplitude,
* and the devices' stress, nearly flat over the band.  Each leg's source switch
* (lvt, 1/4 of the leg's width at l 0.15, Vgs = vdd) drops under 20 mV.
XMt vtail ng st vss sky130_fd_pr__nfet_01v8_lvt w=390 l=0.5 nf=78 ad=56.55 as=58 pd=412.6 ps=423.2
XMst st en vss vss sky130_fd_pr__nfet_01v8_lvt w=97.5 l=0.15 nf=24 ad=14.14 as=15.32 pd=104.5 ps=113.2
XMt3 vtail ng st3 vss sky130_fd_pr__nfet_01v8_lvt w=162.5 l=0.5 nf=32 ad=23.56 as=25.04 pd=171.8 ps=182.5
XMs3 st3 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=40.6 l=0.15 nf=10 ad=5.887 as=7.064 pd=43.5 ps=52.2
XMt2 vtail ng st2 vss sky130_fd_pr__nfet_01v8_lvt w=81.25 l=0.5 nf=16 ad=11.78 as=13.25 pd=85.89 ps=96.63
XMs2 st2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20.3 l=0.15 nf=5 ad=3.532 as=3.532 pd=26.1 ps=26.1
XMt1 vtail ng st1 vss sky130_fd_pr__nfet_01v8_lvt w=40.6 l=0.5 nf=8 ad=5.887 as=7.359 pd=42.92 ps=53.65
XMs1 st1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10.2 l=0.15 nf=2 ad=1.479 as=2.958 pd=10.78 ps=21.56
XMt0 vtail ng st0 vss sky130_fd_pr__nfet_01v8_lvt w=20.3 l=0.5 nf=4 ad=2.943 as=4.415 pd=21.46 ps=32.19
XMs0 st0 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.1 l=0.15 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78

* ---- en ----
XMie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off: diode and mirror gate to vss
XMo1 ivco enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- vint driver: two-stage, gain 1.45: vintd = 1.45 x vint ----
* It sources M3/M4's DC current (~1.6 mA) through L3's tap.  The bias's
* levels (1.10 V class B, 0.80 V class C at 1.8 V, ratiometric) become
* 1.60 V and 1.16 V at the tap: 1.16 V keeps the tail >= 0.35 V for the
* current source and bounds M1/M2's Vds and Vgd at ff (both fall as the tap
* and the tail rise); 1.60 V starts with margin and leaves the pass pfet
* 0.2 V at ss.
* OTA tail 40 uA (0.4 of the diode): with Cc 0.5 pF the driver slews at
* ~80 V/us, so the tap is up ~20 ns after the mirror (10 uA with 1 pF took
* over 150 ns; see the notes)
XMot ot ng vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: feedback on the diode side, reference on the output side
XMa x vfb ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb y vint ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb y x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass device: up to 2 mA at Vsd >= 0.6 V with Vsg ~0.8 V
XMpp vintd y vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* Miller compensation 0.5 pF (estimates: UGB ~ gm(Mb)/(1.45 Cc) ~ 65 MHz,
* output pole gm(Mpp)/10 pF ~ 300 MHz)
XCc y vintd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* feedback divider 36k/80k (res_high_po, ratio 1.45, 10 uA)
XRf1 vintd vfb vss sky130_fd_pr__res_high_po_0p35 l=38.7
XRf2 vfb vss vss sky130_fd_pr__res_high_po_0p35 l=86
* output decoupling 8 pF (2 pF more in the core): 2f0 ripple of M3/M4
XCvd vintd vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* 20 uA bleed keeps the driver regulating while the core is still off
XMbl vintd ng vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off: pass gate to vdd
XMyo y en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends olas_vco
