* olas_pfd: tri-state phase-frequency detector of the Olas PLL.
* Two kit flip-flops (D = vdd) clocked by ref and fb; their AND resets both
* after a short delay line (the up flop ~35 ps later than the dn flop, to even
* the pump's charge), so equal edges give up and dn pulses of t_on
* (0.25-0.6 ns, architecture "Blocks and ports"): long enough that the pump's
* switches turn fully on (no dead zone), short against the 8 ns period so the
* detector stays linear over +-2 pi.  en = 0 holds both flops in reset.
* Each flop output is split into complementary rails (up/upb, dn/dnb) for the
* current-steering pump, skewed for make-before-break (see the splitters).
.subckt olas_pfd ref fb up upb dn dnb en vdd vss
* --- phase detector --------------------------------------------------------
Xfu ref vdd rstbu vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
Xfd fb  vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1
* reset: r0 = not(qu.qd + not en); one complex gate keeps the loop short
Xen  en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
Xrst qu qd enb vss vss vdd vdd r0 sky130_fd_sc_hd__a21oi_1
* delay line: two inverters lift t_on from the bare loop (0.18 ns ff, 0.24 tt,
* 0.35 ss at the flop's Q) into the 0.25-0.6 ns window as the pump sees it:
* 0.27-0.33 ns ff, 0.49-0.58 ns ss (pfd_cp bench); sized 1/2 um so the ss end
* stays under 0.6 ns
Xdl1n r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 1/2 um: ~25 ps ff, ~50 ps ss a stage
Xdl1p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdl2n rstb r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdl2p rstb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the up flop's reset comes two inverters (1/2 um, ~35 ps at tt) after the dn's:
* the pump's pfet pair hands over near its low rail and its nfet pair near its
* high rail, so with equal flop pulses dn's effective pulse was ~37 ps longer
* than up's (-5 fC a cycle at tt, -37 ps of offset); this lengthens up's and
* leaves +3..+6 ps over tt/ss/ff (notes: cp-charge-sharing)
Xdu1n ru rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdu1p ru rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdu2n rstbu ru vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdu2p rstbu ru vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_r1 r1 vss 3f   $ wire estimate, short local route
Cw_rstbu rstbu vss 1f   $ the delay sits at the up flop: RESET_B wire ~10 um
Cw_rstb rstb vss 3f   $ wire to the dn flop and the up delay
* --- up splitter: qu -> up (two inverters), qu -> upb (pass gate + inverter) --
* the always-on pass gate stands in for the first inverter's delay.  The last
* stages are skewed so the pump's steering pairs make before they break: up and
* upb drive pfet switches, so they fall fast and rise slow (both low at the
* crossing); dn and dnb drive nfet switches, so they rise fast and fall slow.
* A crossing at vdd/2 left both switches of a pair off for ~30 ps and their
* common node moved 0.2 V (notes: cp-charge-sharing).
Xu1n ua qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ first stage, light load on qu
Xu1p ua qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xutn ub vdd qu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ always-on pass gate, same size as Xu1
Xutp ub vss qu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xu2n up ua vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ drives the pump's pfet steering gates (~25 fF): fast fall
Xu2p up ua vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38      $ slow rise
Xu3n upb ub vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ same as Xu2
Xu3p upb ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* --- dn splitter: the same -------------------------------------------------
Xd1n da qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd1p da qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdtn db vdd qd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdtp db vss qd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd2n dn da vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98    $ drives the nfet steering gates (~10 fF): slow fall
Xd2p dn da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ fast rise
Xd3n dnb db vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ same as Xd2
Xd3p dnb db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_qu qu vss 3f   $ wire estimates, short local routes
Cw_qd qd vss 3f
.ends olas_pfd
