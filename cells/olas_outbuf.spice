* olas_outbuf: the ADC clock buffer of Olas (Olas blocks;
* DR-9 in doc/design_review.rst).
*   tank -> MIM coupling -> CML pre-amplifier (lvt pair, res_high_po loads,
*   tail mirrored x16 from ibias) -> MIM coupling -> S1, an inverter biased at
*   its own threshold through Rf (the CML-to-CMOS step; its pull-up is a
*   pfet_01v8 with a pfet_01v8_lvt beside it, for gain at ss, -40 C) -> S2,
*   S3, S4 tapered inverters -> clkp/clkn on 200 fF (ADC + route) per side.
* Duty: a slow proportional loop compares the low-passed (clkp + clkn)/2 with
* vdd/2 and moves both S1 rest points through Rc, removing the duty error the
* two chains share at every corner; a weak cross-coupled pair on x3p/x3n
* keeps the two chains complementary.
* en = 0: tail, OTA and dividers off, S1 inputs parked at vss, clkp = clkn = 0,
* no static current.
* ibias: 50 uA sourced by the bias into this pin (diode Xmd).
.subckt olas_outbuf inp inn clkp clkn en ibias vdd vss
* ---- enable -----------------------------------------------------------------
Xeni_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives only switch gates
Xeni_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet: centred trip
* ---- mirror of ibias ----------------------------------------------------------
Xmd   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, the unit; l=0.5 for matching
Xmsw  ibias en ntg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the mirror gate while en = 1 (carries no current)
Xmoff ntg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns every mirror off while en = 0
Xmt   tail ntg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ 16 units: 0.8 mA tail (0.6 mA left S1's input too small at ss, -40 C); tail node >= 0.2 V there
* ---- pre-amplifier gate bias, ~2/3 vdd ------------------------------------------
Xmdh dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the divider (22 uA) while en = 0
Xrb1 dtop vb vss sky130_fd_pr__res_high_po_0p35 l=25 $ 27 kOhm
Xrb2 vb vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ 55 kOhm: vb ~1.2 V keeps the tail in saturation
Xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: vb quiet against the tank's common-mode ripple
* ---- AC coupling from the tank -------------------------------------------------
Xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ ~50 fF: 85 % of the tank swing at the gate, ~8 fF seen by the tank
Xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as Xcip
Xrgp gp vb vss sky130_fd_pr__res_high_po_0p35 l=25 $ 27 kOhm: high-pass ~100 MHz, far below 3.84 GHz
Xrgn gn vb vss sky130_fd_pr__res_high_po_0p35 l=25 $ as Xrgp
* ---- CML pre-amplifier -----------------------------------------------------------
Xm1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 0.3 V peak at the gate steers most of the tail; small gate for a small Cin
Xm2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matched to Xm1; op is in phase with inp
Xrl1 vdd on vss sky130_fd_pr__res_high_po_1p41 l=4 $ ~1.3 kOhm: R*C ~60 ps on ~45 fF; 0.66 V pk-pk a side at tt (1.04-1.69 V), 0.71 V at ss, -40 C
Xrl2 vdd op vss sky130_fd_pr__res_high_po_1p41 l=4 $ as Xrl1
Cw_op op vss 15f $ wire estimate, outbuf node
Cw_on on vss 15f $ wire estimate, outbuf node
* ---- CML-to-CMOS: AC coupling into self-biased inverters -----------------------
Xc2p op ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ ~100 fF, several times S1's gate and Miller load
Xc2n on an sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as Xc2p
Xrfp ap fbp vss sky130_fd_pr__res_high_po_0p35 l=60 $ 65 kOhm feedback: S1 rests at its own threshold
Xrfn an fbn vss sky130_fd_pr__res_high_po_0p35 l=60 $ as Xrfp
Xtfpn fbp en x1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback switch, kOhms against 65 kOhm; open while en = 0
Xtfpp fbp enb x1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its pfet half
Xtfnn fbn en x1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xtfpn
Xtfnp fbn enb x1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xtfpp
Xparkp ap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: S1 input at vss, no crowbar current
Xparkn an enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xparkp
* ---- inverter chain: lvt nfets throughout (one threshold family, so each
*      stage's trip tracks S1's) and pfet_01v8 at l = 0.15 (the lvt pfet needs
*      l >= 0.35 and is slower); p:n ~2.5-3 as the pfet gives ~1/3 the current a um.
* S1: gain stage on a ~0.55 V pk-pk input (ap 0.58-1.09 V at tt, 0.46-1.04 V
*     at ss, -40 C); drives S2 + 15 fF wire. It rests at its own trip, where at
*     1.71 V, -40 C, slow, the pfet_01v8 (|Vt| ~0.9 V) is nearly off: the lvt
*     pfet beside it keeps S1's gain there, and is kept small because at
*     125 C its l = 0.35 gate only adds load.
Xs1pp x1p ap vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ a smaller S1 does not swing at ss
Xs1pl x1p ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm at ss, -40 C; without it the chain stops there
Xs1pn x1p ap vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 (not 4) to match Xs1pl's pull-up: S1's trip stays near S2's, so the duty loop corrects less
Xs1np x1n an vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as Xs1pp
Xs1nl x1n an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xs1pl
Xs1nn x1n an vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as Xs1pn
Cw_x1p x1p vss 15f $ wire estimate, outbuf node
Cw_x1n x1n vss 15f $ wire estimate, outbuf node
* S2: fanout ~1.4 from S1: brings S1's partial swing to the rails
Xs2pp x2p x1p vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.83 ps=19.83 $ p:n 2.8
Xs2pn x2p x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ see Xs2pp
Xs2np x2n x1n vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.83 ps=19.83 $ as Xs2pp
Xs2nn x2n x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as Xs2pn
Cw_x2p x2p vss 15f $ wire estimate, outbuf node
Cw_x2n x2n vss 15f $ wire estimate, outbuf node
* S3: fanout 1.8 from S2; drives S4's ~80 fF gate + wire
Xs3pp x3p x2p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ p:n 2.8; scaled with S4
Xs3pn x3p x2p vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ see Xs3pp
Xs3np x3n x2n vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ as Xs3pp
Xs3nn x3n x2n vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ as Xs3pn
Cw_x3p x3p vss 15f $ wire estimate, outbuf node
Cw_x3n x3n vss 15f $ wire estimate, outbuf node
* weak cross-coupled pair, ~1/7 of S3: aligns x3p/x3n; at 1/3 it latched at ss
Xc3ap x3n x3p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/7 of Xs3pp
Xc3an x3n x3p xcs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/7 of Xs3pn
Xc3bp x3p x3n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xc3ap
Xc3bn x3p x3n xcs vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as Xc3an
Xc3f xcs en vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ footer: both chains park x3 high, so the pair must not pull down while en = 0 (1.5 mA without it)
* S4: output driver on 215 fF a side (200 fF load + 15 fF wire)
Xs4pp clkp x3p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ ~39 ps 20-80 % rise at tt, inside 40 ps; w=56 gave 35 ps for 0.5 mW more
Xs4pn clkp x3p vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ ~36 ps fall; p:n 3.1 for near-equal edges
Xs4np clkn x3n vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ as Xs4pp
Xs4nn clkn x3n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as Xs4pn
Cw_clkp clkp vss 15f $ wire estimate, outbuf node
Cw_clkn clkn vss 15f $ wire estimate, outbuf node
* ---- duty loop: s = low-passed (clkp + clkn)/2 against r = vdd/2; the OTA's
*      output vc, loaded by Rc, sets both S1 rest points (pole ~2 MHz) ----------
Xrsp clkp s vss sky130_fd_pr__res_high_po_0p35 l=18 $ 20 kOhm: with Xcs, 2 ns; clkp + clkn is nearly flat, so s has little ripple
Xrsn clkn s vss sky130_fd_pr__res_high_po_0p35 l=18 $ as Xrsp; the pair averages the two duties
Xcs s vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
Xmrh rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: a few mV drop at 18 uA, so r stays at vdd/2
Xmrl rbot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xmrh's drop at the bottom
Xrr1 rtop r vss sky130_fd_pr__res_high_po_0p35 l=46 $ 50 kOhm; equal pair: r = vdd/2
Xrr2 r rbot vss sky130_fd_pr__res_high_po_0p35 l=46 $ as Xrr1
Xcr r vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: quiet reference
Xmot otail ntg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/2 of the unit: ~25 uA OTA tail; at 12 uA the loop ran out of correction at ss, -40 C (duty 48.4 %)
Xmos vc s otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=1 for gain and a few mV of offset (~0.2 % duty)
Xmor pd r otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to Xmos
Xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load; lvt: pd 0.83 V at ss, -40 C, where a pfet_01v8 diode left pd at 0.44 V and the pair no headroom
Xmpo vc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output: s above vdd/2 pulls vc, and S1's rest point, down
Xci vc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF: pole ~2 MHz with Rc/2; at 0.8 pF the loop hunted at ss, -40 C, where duty is steep in S1's bias
Xrcp ap vc vss sky130_fd_pr__res_high_po_0p35 l=92 $ 100 kOhm (res_high_po: res_xhigh_po gave a false operating point)
Xrcn an vc vss sky130_fd_pr__res_high_po_0p35 l=92 $ as Xrcp
.ends olas_outbuf
