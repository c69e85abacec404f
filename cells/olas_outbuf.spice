.subckt olas_outbuf inp inn clkp clkn en ibias vdd vss

* ENABLE
Xeni_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch gates only
Xeni_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the nfet, centred trip

* BIAS MIRROR
* ibias is 50 uA at tt
Xmd   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode, l 0.5 for matching
Xmsw  ibias en ntg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror gate while en is high, no current
Xmoff ntg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors off while en is low
Xmt   tail ntg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ 0.8 mA tail, at least 0.2 V at ss -40 C; 0.6 mA left S1's input too small there

* PRE-AMPLIFIER GATE BIAS
Xmdh dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the 22 uA divider while en is low
Xrb1 dtop vb vss sky130_fd_pr__res_high_po_0p35 l=25 $ 27 kOhm
Xrb2 vb vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ 55 kOhm, vb ~1.2 V keeps the tail in saturation
Xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the tank's common-mode ripple

* AC COUPLING FROM THE TANK
Xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ ~50 fF: 85 % of the swing at the gate, ~8 fF on the tank
Xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrgp gp vb vss sky130_fd_pr__res_high_po_0p35 l=25 $ 27 kOhm, high-pass near 100 MHz
Xrgn gn vb vss sky130_fd_pr__res_high_po_0p35 l=25

* CML PRE-AMPLIFIER
Xm1 on gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 0.3 V peak at the gate steers most of the tail; small for a small Cin
Xm2 op gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ op in phase with inp
Xrl1 vdd on vss sky130_fd_pr__res_high_po_1p41 l=4 $ ~1.3 kOhm, RC ~60 ps on ~45 fF; 0.66 V pk-pk a side at tt, 0.71 V at ss -40 C
Xrl2 vdd op vss sky130_fd_pr__res_high_po_1p41 l=4
Cw_op op vss 15f $ wire estimate
Cw_on on vss 15f $ wire estimate

* CML TO CMOS
* AC-coupled into inverters held at their own trip
Xc2p op ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ ~100 fF, several times S1's gate and Miller load
Xc2n on an sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xrfp ap fbp vss sky130_fd_pr__res_high_po_0p35 l=37 $ 40 kOhm; 65 kOhm settled too slowly inside the duty loop at ss -40 C
Xrfn an fbn vss sky130_fd_pr__res_high_po_0p35 l=37
Xtfpn fbp en x1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback switch, open while en is low
Xtfpp fbp enb x1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtfnn fbn en x1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtfnp fbn enb x1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xparkp ap enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en low: S1's input at vss, no crowbar current
Xparkn an enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTER CHAIN
* lvt nfets throughout, so each stage's trip tracks S1's; pfet_01v8 at
* l 0.15 where speed counts, p:n 2.5 to 3
* S1
Xs1pp x1p ap vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ carries S1 at tt and ss 125 C, where the lvt pfet is slow
Xs1pl x1p ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ carries S1 at ss -40 C, where the pfet_01v8 is nearly off at the trip; w 4 left no gain there
Xs1pn x1p ap vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ trip near S2's at ss -40 C, so the duty loop corrects less
Xs1np x1n an vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xs1nl x1n an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xs1nn x1n an vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Cw_x1p x1p vss 15f $ wire estimate
Cw_x1n x1n vss 15f $ wire estimate
* S2, S1's partial swing to the rails
Xs2pp x2p x1p vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.83 ps=19.83 $ p:n 2.8
Xs2pn x2p x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xs2np x2n x1n vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=3 ad=2.707 as=2.707 pd=19.83 ps=19.83
Xs2nn x2n x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw_x2p x2p vss 15f $ wire estimate
Cw_x2n x2n vss 15f $ wire estimate
* S3, S4's gates
Xs3pp x3p x2p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ p:n 2.8, fanout ~2
Xs3pn x3p x2p vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
Xs3np x3n x2n vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xs3nn x3n x2n vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
Cw_x3p x3p vss 15f $ wire estimate
Cw_x3n x3n vss 15f $ wire estimate
* S4, the route to the ADC's clock pins
Xs4pp clkp x3p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ ~39 ps 20-80 % rise at tt on 200 fF; w 56 gave 35 ps for 0.5 mW more
Xs4pn clkp x3p vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ p:n 3.1 for near-equal edges
Xs4np clkn x3n vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
Xs4nn clkn x3n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Cw_clkp clkp vss 15f $ wire estimate
Cw_clkn clkn vss 15f $ wire estimate

* DUTY LOOP
* s, the low-passed mean of clkp and clkn, against r = vdd/2. The OTA's
* output vc sets both S1 rest points through Rc.
Xrsp clkp s vss sky130_fd_pr__res_high_po_0p35 l=18 $ 20 kOhm, 2 ns with Xcs; clkp + clkn is nearly flat
Xrsn clkn s vss sky130_fd_pr__res_high_po_0p35 l=18 $ the pair averages both duties
Xcs s vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
Xmrh rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 18 uA, so r stays at vdd/2
Xmrl rbot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xmrh's drop
Xrr1 rtop r vss sky130_fd_pr__res_high_po_0p35 l=46 $ 50 kOhm
Xrr2 r rbot vss sky130_fd_pr__res_high_po_0p35 l=46
Xcr r vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
Xmot otail ntg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~25 uA OTA tail; 12 uA ran out of correction at ss -40 C (duty 48.4 %)
Xmos vc s otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 1 for gain and a few mV of offset (~0.2 % duty)
Xmor pd r otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: pd 0.83 V at ss -40 C, where a pfet_01v8 diode left the pair no headroom
Xmpo vc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ s above vdd/2 pulls vc and S1's rest point down
Xrz vc vcz vss sky130_fd_pr__res_high_po_0p35 l=9.2 $ 10 kOhm zero; without it the loop rang with a ~20 ns period at ss -40 C
Xci vcz vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF; more slowed the start
Xrcp ap vc vss sky130_fd_pr__res_high_po_0p35 l=138 $ 150 kOhm, ~3.7 Rf: less loop gain, range enough for ss -40 C (vc ~1.3 V)
Xrcn an vc vss sky130_fd_pr__res_high_po_0p35 l=138
.ends olas_outbuf
