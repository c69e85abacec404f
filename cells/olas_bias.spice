.subckt olas_bias en ready ivco icml ibuf iref vmid vint vdd vss vint_c

* ---- ENABLE LOGIC ---------------------------------------------------------
Xeni_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter, drives 6 gates
Xeni_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- CONSTANT-GM CORE (BETA MULTIPLIER), 25 UA A BRANCH -------------------
* mn1 diode, mn2 = 4 x mn1 over rs: I = 2/(beta1*rs^2)*(1-1/2)^2; rs tuned to
* 25 uA at tt. l = 2 for output resistance (supply rejection) and matching.
Xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, Vgs ~ 0.77 V at 25 uA
Xmn2 vp vn ns vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; K = 4 units
Xrs ns vss vss sky130_fd_pr__res_high_po_1p41 l=24.5                  ; sets gm = 1/rs
Xmpa vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; diode, Vsg ~ 0.8 V at 25 uA
Xmpb vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 into mn1
* enable: en = 0 holds vp at vdd (pfets off) and vn at vss (nfets off)
Xmpoff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-up, only on while off
Xmnoff vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, only on while off
* start-up: su is high (weak long pfet) until mn1 conducts; then mss2 pulls
* su low and mss3 stops injecting current from vp into vn.
Xmss1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ~1 uA when on, weak vs mss2
Xmss2 su vn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense: core running -> su low
Xmss3 vp su vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kick: vp down, vn up
Xmss4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; su low while off

* core-mirrored tails for the three amplifiers (20, 20, 10 uA)
Xmtvr tvr vn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; 0.8 unit = 20 uA, V/R amp (slew into gvr)
Xmtbf tbf vn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; 20 uA, vmid buffer (slew into 0.7 pF)
Xmtcp tcp vn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 10 uA, ready comparator

* ---- RATIOMETRIC VMID DIVIDER WITH THE READY COMPARATOR'S TAP -------------
* rm1 = rm2 + rm3 gives vmr = vdd/2 (res_xhigh_po_0p69: 3.15 kOhm/um, ends
* ~0); rm2 is 1.3 % of the bottom half, so vtap = 0.987 * vmr. Header pfet:
* ~0.1 kOhm against 240 kOhm (vmr 0.3 % low at tt), off with en.
* 7.5 uA: the string is the vmid reference of both amplifiers.
Xmdh dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; header of all three dividers (~53 uA)
Xrm1 dtop vmr vss sky130_fd_pr__res_xhigh_po_0p69 l=38              ; 120 kOhm top half
Xrm2 vmr vtap vss sky130_fd_pr__res_xhigh_po_0p69 l=0.5             ; 1.6 kOhm: 1.3 % of the bottom half
Xrm3 vtap vss vss sky130_fd_pr__res_xhigh_po_0p69 l=37.5            ; rest of the bottom half (118 kOhm)

* ---- V/R REFERENCE: XR FORCED TO VMR ACROSS RREF --------------------------
* rref = (vdd/2)/20 uA = 45 kOhm of res_high_po_1p41 (230 Ohm/um + 0.28 kOhm ends)
Xrref xr vss vss sky130_fd_pr__res_high_po_1p41 l=197
* pfet mirror, unit 20 uA, l = 1 (Vsd of ref 0.9 V vs outputs ~1.0-1.1 V)
Xmpr xr gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; reference unit, 20 uA
Xmpiref iref gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 unit = 20 uA
Xmpivco ivco gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; 5 units = 100 uA
Xmpicml icml gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 2.5 units = 50 uA: V/R, so I.R of the poly CML loads holds
Xmpibuf ibuf gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 2.5 units = 50 uA, as icml
Xmpgoff gvr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off: gvr at vdd
Xccvr gvr vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32                  ; 2 pF: UGF ~33 MHz, 51-66 deg margin against xr's pole; to vdd for supply rejection
* V/R amplifier: 5-transistor OTA, nfet_lvt pair (vmr ~ 0.86 V at 1.71 V,
* -40 C leaves the tail ~0.2 V). + input (diode side) on xr: xr up -> gvr up
* -> less current -> negative feedback.
Xmavr1 avd xr tvr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pair, l = 1: lower gm/I, slew up, UGF kept
Xmavr2 gvr vmr tvr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmavr3 avd avd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, 10 uA
Xmavr4 gvr avd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* slew boost: while the reference unit carries < ~1/4 of its current (sense
* pfet 1/8 unit against a ~0.6 uA core-mirrored sink), bsb pulls gvr down
* with 50 uA more, across the pfets' dead zone from vdd. The sink follows the
* constant-gm core (0.6x cold ss to 1.9x hot ff against the V/R current), so
* the boost ends between ~15 % and ~45 % of final, never near it.
Xmbs1 bs gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense, 1/8 unit = 2.5 uA at final
Xmbs2 bs vn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink ~0.6 uA (W/L 1/38 of the unit)
Xmbs3 bs enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bs defined low while off
Xibs_p bsb bs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xibs_n bsb bs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmbs4 gvr bsb nbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; boost switch, small drop at 50 uA
Xmbs5 nbs vn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; boost sink, 2 units = 50 uA

* ---- VMID BUFFER: UNITY-GAIN FOLLOWER -------------------------------------
Xmabf1 bfd vmr tbf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; + input on the divider
Xmabf2 vmid vmid tbf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; - input tied to the output
Xmabf3 bfd bfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, 10 uA
Xmabf4 vmid bfd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmvmoff vmid enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vmid low while off
Xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                     ; ~0.1 pF, keeps the follower's output pole dominant

* ---- VINT: TWO RATIOMETRIC DIVIDERS AND A TRANSMISSION-GATE SELECT ---------
* vint_b = vdd * RVB_BOT/(RVB_TOP + RVB_BOT) = 1.10 V at 1.8 V  (class B)
* vint_c = vdd * RVC_BOT/(RVC_TOP + RVC_BOT) = 0.80 V at 1.8 V  (class C)
* R(l) = 3.15 kOhm/um * l (res_xhigh_po_0p69); the lengths include the
* header's 5 mV drop. The two marked bottom lengths (RVB_BOT, RVC_BOT) are the
* VCO designer's knobs, tops fixed at l = 20: l_bot = 20 * v/(1.795 - v).
* Thevenin at vint ~40 kOhm (+ 1 kOhm gate): drive gates only.
Xrvbt dtop vtb vss sky130_fd_pr__res_xhigh_po_0p69 l=20             ; 63 kOhm top, class-B divider
Xrvbb vtb vss vss sky130_fd_pr__res_xhigh_po_0p69 l=31.67           ; <-- RVB_BOT: class-B level 1.10 V (marked value)
Xrvct dtop vtc vss sky130_fd_pr__res_xhigh_po_0p69 l=20             ; 63 kOhm top, class-C divider
Xrvcb vtc vss vss sky130_fd_pr__res_xhigh_po_0p69 l=16.09           ; <-- RVC_BOT: class-C level 0.80 V (marked value)
Xvci_p vcb vint_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; vint_c inverter
Xvci_n vcb vint_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgb_n vint vcb vtb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; class-B gate: on while vint_c = 0
Xtgb_p vint vint_c vtb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtgc_n vint vint_c vtc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; class-C gate: on while vint_c = 1
Xtgc_p vint vcb vtc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmvioff vint enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; vint low while off

* ---- READY DETECTOR -------------------------------------------------------
* comparator: 5-T OTA, + (diode side) on xr, - on vtap; cmpo high once
* xr > 0.987 * vmr. Its systematic offset (a few mV) is small against the
* 11 mV between the tap and vmr.
Xmacp1 cpd xr tcp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pair, as the vmid buffer's
Xmacp2 cmpo vtap tcp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmacp3 cpd cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; load, 5 uA each
Xmacp4 cmpo cpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcpoff cmpo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; comparator out low while off
Xicp1_p cpb cmpo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; squaring inverters
Xicp1_n cpb cmpo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xicp2_p ok cpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic from here on
Xicp2_n ok cpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* supply-ramp detector: the V/R currents follow vdd, so ready waits until
* the supply has stopped rising. Cramp sees vdd through Rramp (200 ns, so
* ripple does not count). The diode at sr carries one unit plus Cramp's
* current and its twin pulls quiet low against two units, so quiet falls
* while Cramp passes more than one unit (~0.1 uA, V/R): ramps faster than
* ~0.03 V/us are caught. The 2:1 margin covers the twin's higher drain voltage.
Xrramp vdd vrf vss sky130_fd_pr__res_xhigh_po_0p69 l=16                ; 50 kOhm
Xcramp vrf sr sky130_fd_pr__cap_mim_m3_1 w=45 l=45                   ; 4 pF
Xmrb1 sr gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; unit: 1/190 of the V/R unit, ~0.1 uA
Xmrcl sr sr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode
Xmrdt quiet sr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its twin
Xmrp1 quiet gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up, 2 units
Xmrp2 quiet gvr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcquiet quiet vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7               ; 0.1 pF against gvr's pull through the units' gate capacitance at start
Xmrof sr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sr low while off
Xmrqh quiet en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; quiet high while off, so an en step does not wait on the pull-up

* okn = nand(ok, en, quiet): resets the timer while not ok, off or ramping
Xnd1_pa okn ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnd1_pb okn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnd1_pc okn quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnd1_na okn ok nd1m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnd1_nb nd1m en nd1n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnd1_nc nd1n quiet vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* timer: core-mirrored ~2.5 uA into ct; ~50 ns to the inverter threshold
Xmtim tim vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.1 unit, ~2.5 uA
Xct tim vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9                      ; 0.16 pF: 0.16p*0.9V/2.5uA ~ 58 ns
Xmtrst tim okn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reset switch, empties ct in ~1 ns
Xit_p timb tim vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xit_n timb tim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ready = nor(timb, enb) = tim high and en
Xnr_pa nrm timb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnr_pb ready enb nrm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnr_na ready timb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr_nb ready enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends olas_bias
