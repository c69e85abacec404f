.subckt olas_cp up upb dn dnb out c1 vmid hold icp3 icp2 icp1 icp0 en iref vdd vss

* ---- STATIC CONTROL ------------------------------------------------------------
* run = en and not hold moves the selected segments from the dump to the
* output; the references and the dump amplifier stay on whatever en and hold
Xiho  hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1
Xnrun en holdb vss vss vdd vdd runb sky130_fd_sc_hd__nand2_1
Xirun runb vss vss vdd vdd run sky130_fd_sc_hd__inv_1
Xns0 icp0 run vss vss vdd vdd s0b sky130_fd_sc_hd__nand2_1
Xns1 icp1 run vss vss vdd vdd s1b sky130_fd_sc_hd__nand2_1
Xns2 icp2 run vss vss vdd vdd s2b sky130_fd_sc_hd__nand2_1
Xns3 icp3 run vss vss vdd vdd s3b sky130_fd_sc_hd__nand2_1
Xis0 s0b vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
Xis1 s1b vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
Xis2 s2b vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
Xis3 s3b vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
Xnd0 icp0 runb vss vss vdd vdd d0b sky130_fd_sc_hd__nand2_1
Xnd1 icp1 runb vss vss vdd vdd d1b sky130_fd_sc_hd__nand2_1
Xnd2 icp2 runb vss vss vdd vdd d2b sky130_fd_sc_hd__nand2_1
Xnd3 icp3 runb vss vss vdd vdd d3b sky130_fd_sc_hd__nand2_1
Xid0 d0b vss vss vdd vdd d0 sky130_fd_sc_hd__inv_1
Xid1 d1b vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
Xid2 d2b vss vss vdd vdd d2 sky130_fd_sc_hd__inv_1
Xid3 d3b vss vss vdd vdd d3 sky130_fd_sc_hd__inv_1

* ---- REFERENCE AND CASCODE BIAS ------------------------------------------------
* Units: nfet 30/3 and pfet 80/2 at 20 uA (Vov ~0.12 V), long for matching;
* cascodes 10/0.5 and 20/0.5 a unit, wide so they stay saturated at out =
* 0.4 V and vdd - 0.4 V at ss. The unit gates never switch: segments are
* selected on their cascode gates. A selected unit never stops either, because
* a unit leaving saturation puts ~1/3 of its channel charge on iref or vbp,
* which their own references take 100-300 ns to remove.
XnCr iref vbnc nr vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide-swing diode: unit cascode
XnSr nr iref vss vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ unit sink
XCir iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                      $ 1.8 pF on top of ~13 pF of unit gates
* vbnc: 5 uA into a long diode, sink Vds ~0.2 V
XnBx pbx iref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=3 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1/4 unit
XpBx pbx pbx vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XpBn vbnc pbx vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XnBn vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs = Vt + ~0.35 V at 5 uA
XCbn vbnc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4                 $ 7.2 pF: the cascode change-over at run moves vbnc ~20 mV
* vbpc: 5 uA out of a long pfet diode
XnBp vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=3 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1/4 unit
XpBp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCbp vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4                 $ 7.2 pF: vbpc moves ~45 mV
* up reference at full scale: 8 nfet units pull 160 uA out of 8 pfet units,
* so neither mirror of the up path is a single unit (R-6)
XnCu vbp vbnc nc1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 unit cascodes
XnSu nc1 iref vss vss sky130_fd_pr__nfet_01v8 w=240 l=3 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9 $ 8 unit sinks
XpCr vbp vbpc pr vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ 8 pfet unit cascodes
XpSr pr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=16 ad=92.8 as=104.4 pd=644.6 ps=725.2 $ 8 pfet units
XCvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- DN SINK: 1 + 1 + 2 + 4 + 8 UNITS ---------------------------------------------
* segment cascode gates: vbnc when selected, vss when not
XcnA  cnA run  vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XcnAp cnA runb vbnc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XcnAz cnA runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn0  cn0 s0  vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn0p cn0 s0b vbnc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn0z cn0 s0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn1  cn1 s1  vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn1p cn1 s1b vbnc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn1z cn1 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn2  cn2 s2  vbnc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcn2p cn2 s2b vbnc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcn2z cn2 s2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcn3  cn3 s3  vbnc vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcn3p cn3 s3b vbnc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcn3z cn3 s3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XnSA nsA iref vss vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ always-on unit
XnS0 ns0 iref vss vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ icp0: 1 unit
XnS1 ns1 iref vss vss sky130_fd_pr__nfet_01v8 w=60 l=3 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.2 $ icp1: 2 units
XnS2 ns2 iref vss vss sky130_fd_pr__nfet_01v8 w=120 l=3 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7 $ icp2: 4 units
XnS3 ns3 iref vss vss sky130_fd_pr__nfet_01v8 w=240 l=3 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9 $ icp3: 8 units
XnCA nd cnA nsA vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XnC0 nd cn0 ns0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XnC1 nd cn1 ns1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XnC2 nd cn2 ns2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XnC3 nd cn3 ns3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* dump cascodes: the selected segments' current into the dump while run = 0
XcdA  cdA runb vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XcdAp cdA run  vbnc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XcdAz cdA run  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcd0  cd0 d0  vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcd0p cd0 d0b vbnc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcd0z cd0 d0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcd1  cd1 d1  vbnc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcd1p cd1 d1b vbnc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcd1z cd1 d1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcd2  cd2 d2  vbnc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcd2p cd2 d2b vbnc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcd2z cd2 d2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcd3  cd3 d3  vbnc vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcd3p cd3 d3b vbnc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcd3z cd3 d3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XnDA dump cdA nsA vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XnD0 dump cd0 ns0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XnD1 dump cd1 ns1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XnD2 dump cd2 ns2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XnD3 dump cd3 ns3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* steering: dn to out, dnb to the dump
XsdO out dn nd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ lvt, 2 um: less channel charge into out, ~80 mV at 320 uA
XsdD dump dnb nd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- UP SOURCE: THE SAME IN PFETS ------------------------------------------------
XcpA  cpA runb vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XcpAn cpA run  vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XcpAz cpA run  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp0  cp0 s0b vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp0n cp0 s0  vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp0z cp0 s0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp1  cp1 s1b vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp1n cp1 s1  vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp1z cp1 s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp2  cp2 s2b vbpc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcp2n cp2 s2  vbpc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcp2z cp2 s2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcp3  cp3 s3b vbpc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcp3n cp3 s3  vbpc vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcp3z cp3 s3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpSA psA vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.2
XpS0 ps0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.2
XpS1 ps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=4 ad=23.2 as=34.8 pd=161.2 ps=241.7
XpS2 ps2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=8 ad=46.4 as=58 pd=322.3 ps=402.9
XpS3 ps3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=16 ad=92.8 as=104.4 pd=644.6 ps=725.2
XpCA pu cpA psA vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XpC0 pu cp0 ps0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XpC1 pu cp1 ps1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XpC2 pu cp2 ps2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XpC3 pu cp3 ps3 vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XcqA  cqA run  vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XcqAn cqA runb vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XcqAz cqA runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq0  cq0 d0b vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq0n cq0 d0  vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq0z cq0 d0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq1  cq1 d1b vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq1n cq1 d1  vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq1z cq1 d1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq2  cq2 d2b vbpc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcq2n cq2 d2  vbpc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcq2z cq2 d2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq3  cq3 d3b vbpc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcq3n cq3 d3  vbpc vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcq3z cq3 d3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpDA dump cqA psA vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XpD0 dump cq0 ps0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XpD1 dump cq1 ps1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XpD2 dump cq2 ps2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
XpD3 dump cq3 ps3 vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XsuO out upb pu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 8 um: less channel charge into out than 12 um
XsuD dump up pu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- DUMP AMPLIFIER: CLASS-AB FOLLOWER, DUMP = OUT --------------------------------
* Rail-to-rail input (nfet and pfet pairs) summed in the lvt diodes pa and na
* (lvt, so the nfet pair keeps its drain headroom at vdd - 0.4 V),
* mirrored into the output gates a and b, which a floating pair (Mpf, Mnf)
* holds apart. Translinear loops through Mp4-Mp3 and Mn4-Mn3 set 8 x 2.5 uA
* of quiescent current; the output carries the 320 uA of code 15 either way
* at out = 0.4 V and vdd - 0.4 V (R-8).
XaTn atn iref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=3 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1/4 unit: 5 uA
XaN1 pa dump atn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XaN2 pb out  atn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XaTp atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1/4 unit: 5 uA
XaP1 na dump atp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XaP2 nb out  atp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XaPA pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XaPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XaNA na na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XaNB nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XaXB pa nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ adds I(P2) to pa
XaXA na pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ adds I(N2) to na
XaMA a pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 into a
XaMB b na vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 out of b
XaPf b vbp2 a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floating pair
XaNf a vbn2 b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XaOP dump a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 x Mp4
XaON dump b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 x Mn4
* translinear bias, 2.5 uA each
XaBp vbp2 iref vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=3 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ 1/8 unit
XaP3 vbp2 vbp2 q1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Mpf
XaP4 q1 q1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Mop / 8
XaBn vbn2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1/8 unit
XaN3 vbn2 vbn2 q2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Mnf
XaN4 q2 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Mon / 8
XaCa dump a sky130_fd_pr__cap_mim_m3_1 w=20 l=20                        $ Miller, ~0.8 pF each side
XaCb dump b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3                $ 5.5 pF: holds dump through the short pulses of lock

* ---- HOLD DRIVER: VMID BUFFER, ON ONLY WHILE HOLD = 1 ------------------------------
* symmetric OTA, mirror gain 8, tail set by a resistor so it starts as soon as
* vmid does (the unit gates on iref take ~0.5 us to charge)
XhTs htn2 hold htn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XhTr htn vss vss sky130_fd_pr__res_high_po_1p41 l=9.6                    $ ~2.5 kOhm
XhN1 ha vmid htn2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XhN2 hb hbuf htn2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XhPA ha ha vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XhPB hb hb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XhOP hbuf ha vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.6 ps=128.6
XhMP hm hb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.6 ps=128.6
XhMN hm hm vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
XhON hbuf hm vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xhoff1 ha hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhoff2 hb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhoff3 hm holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_hbuf hbuf vss 20f                                                    $ wire to the two hold switches
* hold switches: lvt nfets, since at ss -40 C the standard pair is nearly off
* at mid-rail; off, both sides sit near vctrl, so they leak little
XhSo  out  hold  hbuf vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XhSop out  holdb hbuf vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
XhSc  c1   hold  hbuf vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XhScp c1   holdb hbuf vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6

Cw_out out vss 15f                                                      $ wire estimates
Cw_pu pu vss 5f
Cw_nd nd vss 5f
Cw_dump dump vss 5f
.ends olas_cp
