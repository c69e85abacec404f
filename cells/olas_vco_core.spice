.subckt olas_vco_core outp outn gp gn tail vctrl b3 b2 b1 b0 en vint vdd vss vb1 vb2 vb3 vb4

* NESTED-GM PAIRS
* M1/M2 drains on L1, gates on the far side of L3. 48 um keeps the peak
* overdrive near 0.3 V at 4-5 mA; minimum length for gm and the fewest fF.
XM1 outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XM2 outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
* M3/M4 cross-coupled on L3, their drain current drawn from vint through
* L3's tap
XM3 gp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XM4 gn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* WIRE LOADS
Cw_outp outp vss 40f
Cw_outn outn vss 40f
Cw_gp gp vss 40f
Cw_gn gn vss 40f

* GATE COIL CAPACITORS
* Fixed C on gp/gn pulls L3's own resonance down near the tank's, so only
* the in-phase mode (M1/M2 adding gain) can oscillate at code 0.
XCgp gp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCgn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BANK SWITCH LEVELS
* vh = vdd/2 for an off bit, vlo = 0.1 vdd for an on bit
* A code change moves about 1 pC between the levels and the MSB's nodes, so
* each level holds 10 pF (MOS, inverted at its own level). The ladder is
* always on (24 uA), because those 10 pF take 0.2 us to settle.
XRl1 vdd vh vss sky130_fd_pr__res_high_po_0p35 l=41.2
XRl2 vh vlo vss sky130_fd_pr__res_high_po_0p35 l=32.7
XRl3 vlo vss vss sky130_fd_pr__res_high_po_0p35 l=7.5
XCbh vss vh vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=20 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
XCbl vdd vlo vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=20 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16

* VARACTORS
* pfet_01v8 with S=D=B on vctrl, gate AC-coupled to the tank and biased
* from its group's tap vbk. Accumulation side of the C-V, so C falls as
* vctrl rises. Four staggered groups flatten Kvco over the window. The
* gate resistors are 4 kOhm: their noise through the group's gain sets
* the floor of the tuning path (8 kOhm gave 2.3 dB more FM noise at ss),
* and lower values load the tank. The top
* group is 1.25x the others: when hot the C-V sits lowest in vctrl and the
* top of the window tunes least.
XCvp1 outp gvp1 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCvn1 outn gvn1 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XVp1 vctrl gvp1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XVn1 vctrl gvn1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XRvp1 gvp1 vb1 vss sky130_fd_pr__res_high_po_0p35 l=3.45
XRvn1 gvn1 vb1 vss sky130_fd_pr__res_high_po_0p35 l=3.45
XCvp2 outp gvp2 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCvn2 outn gvn2 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XVp2 vctrl gvp2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XVn2 vctrl gvn2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XRvp2 gvp2 vb2 vss sky130_fd_pr__res_high_po_0p35 l=3.45
XRvn2 gvn2 vb2 vss sky130_fd_pr__res_high_po_0p35 l=3.45
XCvp3 outp gvp3 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCvn3 outn gvn3 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XVp3 vctrl gvp3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XVn3 vctrl gvn3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XRvp3 gvp3 vb3 vss sky130_fd_pr__res_high_po_0p35 l=3.45
XRvn3 gvn3 vb3 vss sky130_fd_pr__res_high_po_0p35 l=3.45
XCvp4 outp gvp4 sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
XCvn4 outn gvn4 sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
XVp4 vctrl gvp4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XVn4 vctrl gvn4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28
XRvp4 gvp4 vb4 vss sky130_fd_pr__res_high_po_0p35 l=3.45
XRvn4 gvn4 vb4 vss sky130_fd_pr__res_high_po_0p35 l=3.45

* FIXED TANK CAPACITORS
XCfp outp vss sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
XCfn outn vss sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7

* BANK
* outp - C - switch - C - outn, binary; code 0 (all off) is the highest
* frequency. An off bit's switch nodes sit at
* vh, so they swing vh +- the side's amplitude with the junctions reversed.
* An on bit's nodes sit at vlo, so the switch sees Vgs = 0.9 vdd with
* little body effect. LSB 80 fF a side, switch 19.8 um, x2 a bit.
* An off bit reaches vh through an nfet gated by the bit's complement: a
* pfet with its source at vh has 0.9 V of gate drive and left a bit that
* turns off floating near 0 V.
* 10 kOhm to the nodes settles the MSB's 0.7 pF a side in 7 ns.
XCb0p outp sb0p sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XCb0n outn sb0n sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XSb0 sb0p b0 sb0n vss sky130_fd_pr__nfet_01v8_lvt w=19.8 l=0.15 nf=6 ad=2.871 as=3.828 pd=21.54 ps=28.72
XRb0p sb0p bb0 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRb0n sb0n bb0 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XIvp0 nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIvn0 nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbp0 vh nb0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn0 bb0 b0 vlo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb1p outp sb1p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XCb1n outn sb1n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XSb1 sb1p b1 sb1n vss sky130_fd_pr__nfet_01v8_lvt w=39.6 l=0.15 nf=12 ad=5.742 as=6.699 pd=43.08 ps=50.26
XRb1p sb1p bb1 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRb1n sb1n bb1 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XIvp1 nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIvn1 nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbp1 vh nb1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn1 bb1 b1 vlo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb2p outp sb2p sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XCb2n outn sb2n sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XSb2 sb2p b2 sb2n vss sky130_fd_pr__nfet_01v8_lvt w=79.2 l=0.15 nf=24 ad=11.48 as=12.44 pd=86.16 ps=93.34
XRb2p sb2p bb2 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRb2n sb2n bb2 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XIvp2 nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIvn2 nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbp2 vh nb2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn2 bb2 b2 vlo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb3p outp sb3p sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
XCb3n outn sb3n sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
XSb3 sb3p b3 sb3n vss sky130_fd_pr__nfet_01v8_lvt w=158.4 l=0.15 nf=48 ad=22.97 as=23.92 pd=172.3 ps=179.5
XRb3p sb3p bb3 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRb3n sb3n bb3 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XIvp3 nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIvn3 nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbp3 vh nb3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn3 bb3 b3 vlo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends olas_vco_core
