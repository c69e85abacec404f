* olas_cp: current-steering charge pump of the Olas PLL.
*
* Icp = 20 uA x (code+1), code = icp3..icp0 (default 6: 140 uA), built from
* unit cells of 20 uA mirrored from iref (20 uA, V/R from the bias, sourced
* into the diode here), so Icp.R follows the filter resistor (DR-1).  While the
* pump runs, the up source and the dn sink never turn off: the steering pairs
* send their current
* either to out or to a dump node that a unity-gain replica amplifier holds at
* out, so the sources' drains do not move when they switch (no charge sharing).
* Cascodes with wide-swing bias keep up and dn equal from out = 0.4 V to
* vdd - 0.4 V (mismatch <= 2 %).  hold = 1 stops the pump output and drives
* out and c1 (the filter's R-C1 node) from a buffered vmid (DR-8); hold = 1 or
* en = 0 turn the sources off, without a switch in series with out.  All lengths are long enough for matching;
* all widths put the unit cells near weak inversion for headroom.
.subckt olas_cp up upb dn dnb out c1 vmid hold icp3 icp2 icp1 icp0 en iref vdd vss

* ---- static control (kit cells) -----------------------------------------
* run = en . not hold; s0..s3 = icp_k . run select the switched units and the
* always-on unit follows run: hold or en = 0 stops the pump by turning its
* sources off, not by a switch in series with out (a series switch's drop moved
* its drain node by 0.16 V each pulse: notes cp-charge-sharing)
Xien  en   vss vss vdd vdd enb  sky130_fd_sc_hd__inv_1
Xiho  hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1
Xnrun en holdb vss vss vdd vdd runb sky130_fd_sc_hd__nand2_1
Xirun runb vss vss vdd vdd run  sky130_fd_sc_hd__inv_1
Xns0 icp0 run vss vss vdd vdd s0b sky130_fd_sc_hd__nand2_1
Xns1 icp1 run vss vss vdd vdd s1b sky130_fd_sc_hd__nand2_1
Xns2 icp2 run vss vss vdd vdd s2b sky130_fd_sc_hd__nand2_1
Xns3 icp3 run vss vss vdd vdd s3b sky130_fd_sc_hd__nand2_1
Xis0 s0b vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
Xis1 s1b vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
Xis2 s2b vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
Xis3 s3b vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1

* ---- reference and wide-swing cascode bias --------------------------------
* iref (20 uA) into a wide-swing diode: unit sink + unit cascode, gate at the top
XnCr iref vbnc nr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ unit cascode (W/L 10)
XnSr nr iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ unit sink (W/L 10, Vov ~0.12 V)
XCvbn iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30          $ ~1.8 pF: 1/gm.C pole ~ 15 MHz filters the mirror's noise
* vbnc: 5 uA into a long diode, one Vov above the unit's Vgs (sink Vds ~ 0.2 V);
* its current comes straight from iref through a plain mirror, so the bias has
* no zero-current state (a vbp-fed branch here would need vbnc to start)
XnBx pbx iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ 1/4 unit: 5 uA
XpBx pbx pbx vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ pfet diode, 1/4 of a pfet unit
XpBn vbnc pbx vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ 5 uA into the vbnc diode
XnBn vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ W/L 1/3: Vgs = Vt + ~0.35 V at 5 uA
* up-side reference: one nfet unit pulls 20 uA out of the pfet wide-swing diode
XnCu vbp vbnc nc1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ unit cascode
XnSu nc1 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ unit sink: exactly one unit
XpCr vbp vbpc pr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ pfet unit cascode
XpSr pr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58          $ pfet unit source (W/L 40, Vov ~0.12 V)
XCvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30           $ ~1.8 pF, as Cvbn
* vbpc: 5 uA out of a long pfet diode
XnBp vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58     $ 1/4 unit: 5 uA
XpBp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ W/L 2/3: |Vgs| = |Vt| + ~0.35 V at 5 uA

* ---- dn sink: 1 + 1 + 2 + 4 + 8 units, gates switched by the code ------------
* unit gate gn_k = iref (selected) or vss (off); transmission gates are static
XgnA  gnA run  iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgnAp gnA runb iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgnAz gnA runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn0  gn0 s0  iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn0p gn0 s0b iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn0z gn0 s0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn1  gn1 s1  iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn1p gn1 s1b iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn1z gn1 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn2  gn2 s2  iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn2p gn2 s2b iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn2z gn2 s2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn3  gn3 s3  iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn3p gn3 s3b iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgn3z gn3 s3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* each segment has its own cascode so every unit runs at the reference's
* current density and drain voltage, whatever the code
XnSA nsA gnA vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1     $ always-on unit
XnS0 ns0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1     $ icp0: 1 unit
XnS1 ns1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2     $ icp1: 2 units
XnS2 ns2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4     $ icp2: 4 units
XnS3 ns3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8     $ icp3: 8 units
XnCA nd vbnc nsA vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1     $ unit cascodes
XnC0 nd vbnc ns0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XnC1 nd vbnc ns1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XnC2 nd vbnc ns2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XnC3 nd vbnc ns3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
* steering: dn -> out path, dnb -> dump; standard-Vt switches leak little
XsdO out dn nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ ~0.1 ns at 320 uA, small gate load
XsdD dump dnb nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ its twin

* ---- up source: the same, in pfets -------------------------------------
XgpA  gpA runb vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgpAn gpA run  vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgpAz gpA run  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp0  gp0 s0b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp0n gp0 s0  vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp0z gp0 s0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp1  gp1 s1b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp1n gp1 s1  vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp1z gp1 s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp2  gp2 s2b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp2n gp2 s2  vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp2z gp2 s2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp3  gp3 s3b vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp3n gp3 s3  vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgp3z gp3 s3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpSA psA gpA vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1
XpS0 ps0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1
XpS1 ps1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2
XpS2 ps2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4
XpS3 ps3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=8
XpCA pu vbpc psA vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XpC0 pu vbpc ps0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XpC1 pu vbpc ps1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XpC2 pu vbpc ps2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XpC3 pu vbpc ps3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XsuO out upb pu vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 3x the nfet switch: pfet mobility, 1.3 V headroom budget
XsuD dump up pu vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- dump replica amplifier: unity gain, dump follows out -------------------
* rail-to-rail input (an nfet and a pfet pair) into a symmetric mirror OTA,
* mirror gain B = 7: it sources or sinks up to 7 x 20 uA = 140 uA, the
* default Icp, when one side of the pump is steered to out alone.
XaTn atn iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ half a unit: 10 uA tail
XaTns atn2 en atn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ en switch
XaN1 pa out  atn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ input pair, weak inversion
XaN2 pb dump atn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XaTp atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ half a pfet unit: 10 uA tail
XaTps atp2 enb atp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XaP1 na out  atp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XaP2 nb dump atp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror cells: pfet diodes pa/pb, nfet diodes na/nb, cross 1:1 mirrors
XaPA pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ long and wide: low Vov, low lambda (offset)
XaPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XaNA na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XaNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XaXB pa nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ adds I(P2) to pa: source grows with out
XaXA na pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58           $ adds I(N2) to na: sink grows with dump
XaOP dump pa vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6        $ B = 7
XaON dump na vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58         $ B = 7
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3     $ ~5.5 pF: dominant pole (~60 MHz unity gain, below the mirrors' ~150 MHz), holds dump through 1 ns steps

* ---- hold driver: vmid buffer, on only while hold = 1 ----------------------
* symmetric OTA, tail 100 uA, mirror gain 8: slews 800 uA into C1 + C2
* (55 pF, ~60 ns for 0.9 V) and, as a follower, has ~1/(4 gm) ~ 150 ohm
XhT  htn iref vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6       $ 5 units: 100 uA
XhTs htn2 hold htn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ hold switch of the tail
XhN1 ha vmid htn2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ input pair, vmid ~0.9 V suits nfets
XhN2 hb hbuf htn2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XhPA ha ha vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XhPB hb hb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XhOP hbuf ha vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.6 ps=128.6      $ x8 source
XhMP hm hb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.6 ps=128.6        $ x8 into the nfet mirror
XhMN hm hm vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XhON hbuf hm vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58      $ x1 of the x8 branch: sink
Xhoff1 ha hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: mirrors' gates to the rails
Xhoff2 hb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhoff3 hm holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_hbuf hbuf vss 20f   $ wire estimate to the two hold switches
* hold switches: ~80 ohm transmission gates to out and to c1, standard Vt so
* they leak little when off
XhSo  out  hold  hbuf vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XhSop out  holdb hbuf vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
XhSc  c1   hold  hbuf vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XhScp c1   holdb hbuf vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6

Cw_out out vss 15f   $ wire estimates
Cw_pu pu vss 5f
Cw_nd nd vss 5f
.ends olas_cp
