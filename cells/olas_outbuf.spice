.subckt olas_outbuf inp inn clkp clkn en ibias vdd vss

* ---- ENABLE ------------------------------------------------------------------
Xeni_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives only switch gates
Xeni_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet: centred trip

* ---- MIRROR OF IBIAS (50 UA AT TT) ---------------------------------------------
Xmd   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, the unit; l=0.5 for matching
Xmsw  ibias en ntg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the mirror gate while en = 1 (carries no current)
Xmoff ntg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns every mirror off while en = 0
Xmt   tail ntg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ 16 units: 0.8 mA tail (0.6 mA left S1's input too small at ss, -40 C); tail node >= 0.2 V there

* ---- PRE-AMPLIFIER GATE BIAS, ~2/3 VDD ------------------------------------------
Xmdh dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the divider (22 uA) while en = 0
Xrb1 dtop vb vss sky130_fd_pr__res_high_po_0p35 l=25 $ 27 kOhm
Xrb2 vb vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ 55 kOhm: vb ~1.2 V keeps the tail in saturation
Xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: vb quiet against the tank's common-mode ripple

* ---- AC COUPLING FROM THE TANK -------------------------------------------------
Xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ ~50 fF: 85 % of the tank swing at the gate, ~8 fF seen by the tank
Xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as Xcip
Xrgp gp vb vss sky130_fd_pr__res_high_po_0p35 l=25 $ 27 kOhm: high-pass ~100 MHz, far below 3.84 GHz
Xrgn gn vb vss sky130_fd_pr__res_high_po_0p35 l=25 $ as Xrgp

* ---- CML PRE-AMPLIFIER -----------------------------------------------------------
Xm1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 0.3 V peak at the gate steers most of the tail; small gate for a small Cin
Xm2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matched to Xm1; op is in phase with inp
Xrl1 vdd on vss sky130_fd_pr__res_high_po_1p41 l=4 $ ~1.3 kOhm: R*C ~60 ps on ~45 fF; 0.66 V pk-pk a side at tt (1.04-1.69 V), 0.71 V at ss, -40 C
Xrl2 vdd op vss sky130_fd_pr__res_high_po_1p41 l=4 $ as Xrl1
Cw_op op vss 15f $ wire estimate, outbuf node
Cw_on on vss 15f $ wire estimate, outbuf node

* ---- CML TO CMOS: AC COUPLING INTO SELF-BIASED INVERTERS -----------------------
Xc2p op ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ ~100 fF, several times S1's gate and Miller load
Xc2n on an sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as Xc2p
Xrfp ap fbp vss sky130_fd_pr__res_high_po_0p35 l=37 $ 40 kOhm: S1 rests at its own trip; 65 kOhm made the bias settle too slowly inside the duty loop at ss, -40 C
Xrfn an fbn vss sky130_fd_pr__res_high_po_0p35 l=37 $ as Xrfp
Xtfpn fbp en x1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback switch, kOhms against 40 kOhm; open while en = 0
Xtfpp fbp enb x1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its pfet half
Xtfnn fbn en x1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xtfpn
Xtfnp fbn enb x1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xtfpp
Xparkp ap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: S1 input at vss, no crowbar current
Xparkn an enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xparkp

* ---- INVERTER CHAIN -------------------------------------------------------------
* lvt nfets throughout, so each stage's trip tracks S1's; pfet_01v8 at l = 0.15
* where speed counts, p:n ~2.5-3.
* S1
Xs1pp x1p ap vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ carries S1 at tt and ss 125 C, where the lvt pfet is slow
Xs1pl x1p ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries S1 at ss, -40 C, where the pfet_01v8 is nearly off at the trip; w 4 left the chain without gain at ss_cold
Xs1pn x1p ap vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ S1 trip near S2's at ss, -40 C, so the duty loop needs less correction there
Xs1np x1n an vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as Xs1pp
Xs1nl x1n an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as Xs1pl
Xs1nn x1n an vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as Xs1pn
Cw_x1p x1p vss 15f $ wire estimate, outbuf node
Cw_x1n x1n vss 15f $ wire estimate, outbuf node
* S2, brings S1's partial swing to the rails
Xs2pp x2p x1p vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.83 ps=19.83 $ p:n 2.8
Xs2pn x2p x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ see Xs2pp
Xs2np x2n x1n vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.83 ps=19.83 $ as Xs2pp
Xs2nn x2n x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as Xs2pn
Cw_x2p x2p vss 15f $ wire estimate, outbuf node
Cw_x2n x2n vss 15f $ wire estimate, outbuf node
* S3, drives S4's gate and wire
Xs3pp x3p x2p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ p:n 2.8, fanout ~2 to S4
Xs3pn x3p x2p vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ see Xs3pp
Xs3np x3n x2n vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ as Xs3pp
Xs3nn x3n x2n vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ as Xs3pn
Cw_x3p x3p vss 15f $ wire estimate, outbuf node
Cw_x3n x3n vss 15f $ wire estimate, outbuf node
* S4, output driver on 200 fF + 15 fF wire a side
Xs4pp clkp x3p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ ~39 ps 20-80 % rise at tt, inside 40 ps; w=56 gave 35 ps for 0.5 mW more
Xs4pn clkp x3p vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ ~36 ps fall; p:n 3.1 for near-equal edges
Xs4np clkn x3n vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ as Xs4pp
Xs4nn clkn x3n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as Xs4pn
Cw_clkp clkp vss 15f $ wire estimate, outbuf node
Cw_clkn clkn vss 15f $ wire estimate, outbuf node

* ---- DUTY LOOP ----------------------------------------------------------------
* s, the low-passed (clkp + clkn)/2, against r = vdd/2; the OTA's output vc sets
* both S1 rest points through Rc.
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
Xrz vc vcz vss sky130_fd_pr__res_high_po_0p35 l=9.2 $ 10 kOhm in series with Ci for a zero: without it the loop rang with a ~20 ns period at ss, -40 C
Xci vcz vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF; more slowed the start past the bench's window
Xrcp ap vc vss sky130_fd_pr__res_high_po_0p35 l=138 $ 150 kOhm, ~3.7 Rf: lower loop gain with enough range for ss, -40 C (vc ~1.3 V there)
Xrcn an vc vss sky130_fd_pr__res_high_po_0p35 l=138 $ as Xrcp
.ends olas_outbuf
