.subckt olas_pfd ref fb up upb dn dnb en vdd vss

* ---- PHASE DETECTOR ---------------------------------------------------------------
Xfu ref vdd rstbu vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
Xfd fb  vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1
* reset r0 = not(qu.qd + not en), one complex gate for a short loop
Xen  en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
Xrst qu qd enb vss vss vdd vdd r0 sky130_fd_sc_hd__a21oi_1
* delay line: t_on at the pump's rails 0.31 ns ff, 0.42 tt, 0.59 ss
Xdl1n r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1/2 um: larger loads the a21oi and lengthens t_on at ss
Xdl1p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdl2n rstb r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdl2p rstb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Trim: the up flop's reset comes two weak inverters after the dn flop's.
* The pump's pfet switches conduct only with their gate near vss, so equal
* flop pulses left less up charge than dn. First stage at l = 0.17: each
* 0.01 um is ~3 ps of balance at tt (notes: cp-offset-vs-vctrl).
Xdu1n ru rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdu1p ru rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.17 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdu2n rstbu ru vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdu2p rstbu ru vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_r1 r1 vss 3f                   $ wire estimates
Cw_rstbu rstbu vss 1f
Cw_rstb rstb vss 3f
Cw_qu qu vss 3f
Cw_qd qd vss 3f

* ---- UP RAILS: QU TO UP (TWO INVERTERS) AND UPB (PASS GATE AND INVERTER) ---------------
* Skewed last stages make before break: up and upb (pfet switches) fall fast
* and rise slower; dn and dnb (nfet switches) rise fast and fall slower.
Xu1n ua qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ light load on qu
Xu1p ua qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xutn ub vdd qu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ always-on pass gate in place of an inverter's delay
Xutp ub vss qu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xu2n up ua vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ ~20 fF of pfet switch gate
Xu2p up ua vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Xu3n upb ub vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xu3p upb ub vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* ---- DN RAILS -------------------------------------------------------------------------
Xd1n da qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd1p da qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdtn db vdd qd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdtp db vss qd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd2n dn da vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    $ ~7 fF of nfet switch gate
Xd2p dn da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xd3n dnb db vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xd3p dnb db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends olas_pfd
