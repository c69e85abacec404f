* olas_vco_core: the nested-gm LC VCO's active core, varactors and bank
* (the drawn leaf; the coils, the core's current source and the vint driver
* sit in the vco level).
* Ports: outp outn gp gn tail vctrl b3 b2 b1 b0 en vint vdd vss
*   outp/outn  tank (L1), drains of M1/M2, varactors, bank
*   gp/gn      gate coil L3 (k13 0.8, in phase with outp/outn)
*   tail       common source of M1..M4 (L4 and CH outside, current source below)
*   vint       L3's centre tap (driven outside); decoupled here at the devices
*   en         enables the varactor/bank bias ladder
* Code b3..b0 binary, code 0 = all bank capacitors off = highest frequency.
* Kvco > 0: the frequency rises with vctrl.
.subckt olas_vco_core outp outn gp gn tail vctrl b3 b2 b1 b0 en vint vdd vss

* ---- nested-gm pairs (all nfet_01v8_lvt, body vss) ----
* M1/M2: main pair, drains on L1, gates on the far side of L3 (gate swing
* ~0.85x the drain's, antiphase).  24 um: ~2.4 mA a side at the peaks with
* 0.2 V overdrive; L minimum for gm and the fewest parasitic fF.
XM1 outp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XM2 outn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
* M3/M4: cross-coupled on L3; their drains take their current from vint
* through L3's tap.  2/3 of M1's width: ~40 % of the tail current, so the
* vint driver carries under 2 mA.
XM3 gp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM4 gn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* ---- wire loads before layout (tank nodes 40 fF a side) ----
Cw_outp outp vss 40f
Cw_outn outn vss 40f
Cw_gp gp vss 40f
Cw_gn gn vss 40f
* fixed C on the gate coil: pulls L3's own resonance down near the tank's so
* the in-phase (lower) mode, where M1/M2 add gain, is the only one that
* oscillates; M3/M4 alone would pick L3's upper mode at code 0
XCgp gp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCgn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- bias ladder, ratiometric to vdd, off (all taps at vdd) when en = 0 ----
* 100 kOhm total (18 uA); taps vb4 0.86, vb3 0.72, vb2 0.58 vdd for the
* varactor groups, vh 0.50 vdd for the bank's switch nodes, vb1 0.44 vdd,
* vlo 0.10 vdd for the switch nodes of a bit that is on.
* res_high_po_0p35 ~ 0.93 kOhm/um.
XRl1 vdd vb4 vss sky130_fd_pr__res_high_po_0p35 l=15
XRl2 vb4 vb3 vss sky130_fd_pr__res_high_po_0p35 l=15
XRl3 vb3 vb2 vss sky130_fd_pr__res_high_po_0p35 l=15
XRl4 vb2 vh vss sky130_fd_pr__res_high_po_0p35 l=8.6
XRl5 vh vb1 vss sky130_fd_pr__res_high_po_0p35 l=6.4
XRl6 vb1 vlo vss sky130_fd_pr__res_high_po_0p35 l=36.6
XRl7 vlo lb vss sky130_fd_pr__res_high_po_0p35 l=10.4
* ladder switch: ~1 kOhm on, against 44 kOhm below vb1
XMl lb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* taps held against the 2f0 common-mode ripple coupled through the bias R
XCb4 vb4 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCb3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCbh vh vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---- varactors: pfet_01v8, S=D=B (own n-well) on vctrl, gate AC-coupled to
* the tank and biased at vbk through 20 kOhm.  Accumulation side of the C-V:
* Vgb = vbk - vctrl from +1.1 to -0.6 V over the window, so C falls as vctrl
* rises (Kvco > 0).  Four groups with staggered vbk spread the C-V's steep
* 0.4 V over the 0.4 V..vdd-0.4 V window (flat Kvco, ~290-330 MHz/V at tt).
* W 48 / L 0.5 (24 fingers): ~0.2 pF a group a side at full accumulation;
* L 0.5 keeps the channel R low (Q).  Coupling MIM 0.63 pF (3x the varactor)
* keeps most of the tuning and bounds every varactor terminal pair to
* (vbk - vctrl) + its share of the swing.
XCvp1 outp gvp1 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCvn1 outn gvn1 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XVp1 vctrl gvp1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XVn1 vctrl gvn1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XRvp1 gvp1 vb1 vss sky130_fd_pr__res_high_po_0p35 l=21
XRvn1 gvn1 vb1 vss sky130_fd_pr__res_high_po_0p35 l=21
XCvp2 outp gvp2 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCvn2 outn gvn2 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XVp2 vctrl gvp2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XVn2 vctrl gvn2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XRvp2 gvp2 vb2 vss sky130_fd_pr__res_high_po_0p35 l=21
XRvn2 gvn2 vb2 vss sky130_fd_pr__res_high_po_0p35 l=21
XCvp3 outp gvp3 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCvn3 outn gvn3 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XVp3 vctrl gvp3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XVn3 vctrl gvn3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XRvp3 gvp3 vb3 vss sky130_fd_pr__res_high_po_0p35 l=21
XRvn3 gvn3 vb3 vss sky130_fd_pr__res_high_po_0p35 l=21
XCvp4 outp gvp4 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XCvn4 outn gvn4 sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XVp4 vctrl gvp4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XVn4 vctrl gvn4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XRvp4 gvp4 vb4 vss sky130_fd_pr__res_high_po_0p35 l=21
XRvn4 gvn4 vb4 vss sky130_fd_pr__res_high_po_0p35 l=21

* ---- fixed tank C: 0.8 pF a side sets the frequency plan's centre ----
XCfp outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCfn outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- 4-bit binary bank: outp - C - sw - C - outn ----
* Each bit's switch nodes are biased through 40 kOhm from a small inverter
* supplied from vh (vdd/2): bit off -> nodes at vh, so a node swings vh +-
* the side's amplitude (junction reverse, Vgd <= vh + A < 1.89 V); bit on ->
* nodes at vlo (0.1 vdd), so the switch has Vgs = 0.9 vdd plus the node's
* small ripple (under 1.89 V at ff) with little body effect (lowest Ron).  No DC current flows in either state.
* LSB 80 fF a side (~60-80 MHz at 4 GHz with the off-C in series); switch
* lvt 19.8 um a LSB: ~20 ohm on at tt, bank Q ~ 30 at 4 GHz and still ~20
* slow and hot (the high codes lost amplitude at ss with 13 um); x2 a bit.
XCb0p outp sb0p sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XCb0n outn sb0n sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
XSb0 sb0p b0 sb0n vss sky130_fd_pr__nfet_01v8_lvt w=19.8 l=0.15 nf=6 ad=2.871 as=3.828 pd=21.54 ps=28.72
XRb0p sb0p bb0 vss sky130_fd_pr__res_high_po_0p35 l=43
XRb0n sb0n bb0 vss sky130_fd_pr__res_high_po_0p35 l=43
* bias inverter from vh: minimum devices, they only charge the nodes
XIbp0 bb0 b0 vh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbn0 bb0 b0 vlo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb1p outp sb1p sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XCb1n outn sb1n sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XSb1 sb1p b1 sb1n vss sky130_fd_pr__nfet_01v8_lvt w=39.6 l=0.15 nf=12 ad=5.742 as=6.699 pd=43.08 ps=50.26
XRb1p sb1p bb1 vss sky130_fd_pr__res_high_po_0p35 l=43
XRb1n sb1n bb1 vss sky130_fd_pr__res_high_po_0p35 l=43
* bias inverter from vh: minimum devices, they only charge the nodes
XIbp1 bb1 b1 vh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbn1 bb1 b1 vlo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb2p outp sb2p sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XCb2n outn sb2n sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XSb2 sb2p b2 sb2n vss sky130_fd_pr__nfet_01v8_lvt w=79.2 l=0.15 nf=24 ad=11.48 as=12.44 pd=86.16 ps=93.34
XRb2p sb2p bb2 vss sky130_fd_pr__res_high_po_0p35 l=43
XRb2n sb2n bb2 vss sky130_fd_pr__res_high_po_0p35 l=43
* bias inverter from vh: minimum devices, they only charge the nodes
XIbp2 bb2 b2 vh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbn2 bb2 b2 vlo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCb3p outp sb3p sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
XCb3n outn sb3n sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
XSb3 sb3p b3 sb3n vss sky130_fd_pr__nfet_01v8_lvt w=158.4 l=0.15 nf=48 ad=22.97 as=23.92 pd=172.3 ps=179.5
XRb3p sb3p bb3 vss sky130_fd_pr__res_high_po_0p35 l=43
XRb3n sb3n bb3 vss sky130_fd_pr__res_high_po_0p35 l=43
* bias inverter from vh: minimum devices, they only charge the nodes
XIbp3 bb3 b3 vh vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIbn3 bb3 b3 vlo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- vint decoupling at the devices (L3's tap carries M3/M4's current) ----
XCvint vint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
.ends olas_vco_core
