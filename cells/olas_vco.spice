.subckt olas_vco outp outn vctrl b3 b2 b1 b0 en vdd vss ivco vint

* LOW-FREQUENCY NOISE NODES
* Their noise near the offset frequency-modulates the VCO, so the phase
* noise estimate adds (df/dv)^2 S_v for each, names below this instance:
*   varactor gates    xcore.gvp1..4, xcore.gvn1..4 (4 kOhm to the taps)
*   varactor taps     vb1 vb2 vb3 vb4 (30 pF each)
*   gate bias         gtap (L3's tap), gbias, and the bias's vint that sets it
*   rail              vct, its reference vgf
*   amplitude loop    vt (tail source gate), tr (tail source drain), pk, rp, vdr
*   bank levels       xcore.vh, xcore.vlo

* CORE AND COILS
Xcore outp outn gp gn tail vctrl b3 b2 b1 b0 en gtap vdd vss vb1 vb2 vb3 vb4 olas_vco_core
Xcoil outp outn vct gp gn gtap tail tr olas_coils
* L3's tap reaches its decoupling through Rtap: without it the gate coil's
* common mode is a series resonance from the tail to ground near 2f0
XRtap gtap gbias sky130_fd_pr__res_generic_po w=1 l=2

* TAIL
* CH across L4 resonates near 2f0 with the couplings, so the tail sees a
* high impedance there. The core's current comes from Mt at tr, set by the
* amplitude loop; Ct grounds tr at f0 and 2f0, so the source's noise near
* 2f0 meets L4 and CH in parallel before it reaches the tail.
XCH tail tr sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCt tr vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XMt tr vt vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* REFERENCE DIODE
XMd ivco ivco vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* REFERENCE LADDER
* Always on, so its filtered taps are settled before en rises.
* vb4 0.86, vb3 0.72, vb2 0.58, vb1 0.44 of vdd at 27 C, hung from vpt, the
* source of a pfet diode one pfet threshold under vdd. The threshold falls
* about 1.6 mV/K, so vpt rises, and each tap with it by its distance from
* vdd (vb1 1.4, vb2 1.0, vb3 0.7, vb4 0.3 mV/K): the varactors' C-V moves
* down in vctrl as they warm, and the taps follow it, which holds both the
* frequency at a fixed vctrl and the tuning curve's centre near vmid. Rr7 is
* ndiff (+1.4e-3/K), so the diode's current falls as it warms and adds to
* the slope. The ratiometric class reference vsel has its own divider.
XRr1 vdd vb4 vss sky130_fd_pr__res_xhigh_po_1p41 l=13.1
XRr3 vb4 vb3 vss sky130_fd_pr__res_xhigh_po_1p41 l=13.1
XRr4 vb3 vb2 vss sky130_fd_pr__res_xhigh_po_1p41 l=13.1
XRr5 vb2 vb1 vss sky130_fd_pr__res_generic_nd w=0.5 l=83.6
XRr6 vb1 vpt vss sky130_fd_pr__res_xhigh_po_1p41 l=1.7
XMtd vpt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRr7 vpt vss vss sky130_fd_pr__res_generic_nd w=0.5 l=138
XRs1 vdd vsel vss sky130_fd_pr__res_xhigh_po_0p35 l=15.8
XRs2 vsel vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.7
* 30 pF on each varactor tap
XCrb4 vss vb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=20 nf=9 ad=29 as=29 pd=202.9 ps=202.9
XCrb3 vss vb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=20 nf=9 ad=29 as=29 pd=202.9 ps=202.9
XCrb2 vss vb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=20 nf=9 ad=29 as=29 pd=202.9 ps=202.9
XCsel vsel vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCrb1 vss vb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=20 nf=9 ad=29 as=29 pd=202.9 ps=202.9

* RAIL
* L1's tap from a native-device follower, stiff at the core's current
* steps and with no loop to settle. Its gate is a replica (15 uA, 1/200 of
* the follower's width at 3 mA) on Rrr, so the tap sits near 15 uA * Rrr,
* 0.64 vdd with the V/R current. The native device keeps the gate under
* vdd - 0.25 V at ss. Rf and Cf take the replica's noise off the gate.
* The replica runs on ivco, so it starts with the bias, and through Rf
* alone Cf would charge over microseconds; the precharge below does it
* before en rises. Mpu is 2 um long: at 0.5 um its drain (up to 1.37 V at
* ff 125 C) gave 25 % more current than at tt and the tap 0.69 vdd.
XMpu pu ivco vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMpd pu pu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMps vrd pu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The replica's drain stands 0.15 V above its gate (5 uA through Rs): a
* native device connected as a plain diode sits in triode, and at ff 125 C
* its Vgs then exceeded the follower's by 0.16 V, which raised the tap.
XRs vrd vgr vss sky130_fd_pr__res_high_po_0p35 l=29.7
XMrs vgr ivco vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrr vrd vgr vsr vss sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRrr vsr vss vss sky130_fd_pr__res_high_po_0p35 l=88
XRf vgr vgf vss sky130_fd_pr__res_high_po_0p35 l=99.5
XCf vss vgf vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=20 nf=9 ad=29 as=29 pd=202.9 ps=202.9
XMfol vdd vgf vct vss sky130_fd_pr__nfet_03v3_nvt w=600 l=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=636.8
XMrl vct ivco vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCct1 vct vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCct2 vss vct vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=20 nf=9 ad=29 as=29 pd=202.9 ps=202.9

* RAIL PRECHARGE
* While en is low a follower copies the replica's vgr onto Cf, so the tap
* is at its working level when the core starts: on a low tap M1/M2 give
* the tank too little gain and M3/M4 on L3 start the gate coil's 15-16 GHz
* mode. Off with en, so it adds no noise and no current in operation. Its
* offset then settles through Rf and Cf.
XMqt qt ivco qs vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 8 x ivco: Cf in about 50 ns
XMqs qs enb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMqa qd vgr qt vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; small gate: vgr sees 77 kOhm
XMqb qo vgf qt vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMqc qd qd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMqd qo qd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMqh qd enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet switch: vgf reaches vdd - 0.25 V, beyond an nfet's reach
XMqo vgf en qo vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ENABLE
XMie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switched sinks share sen
XMsen sen en vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* CLASS SELECT
* The bias's vint sits at 0.61 vdd in class B and 0.44 vdd in class C,
* compared here with vsel (0.528 vdd). cb is high in class B, cc in class C.
XMct ct ivco sen vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMca ca vsel ct vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcb co vint ct vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcc ca ca vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcd co ca vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMce co enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp cb co vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn cb co vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbq cc cb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbr cc cb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GATE BIAS
* L3's tap (sensed past Rtap) at 1.3 times the bias's vint: 1.43 V in
* class B and 1.04 V in class C at 1.8 V. The tail follows the tap a core Vgs lower, so class C
* leaves the drains their headroom and the tail source 0.2 V or more at ff
* -40 C; class B puts the drains into triode at the peaks. The regulator
* sources through Mgp and sinks through Mgn, because with a large gate
* swing M3/M4 conduct in reverse and pump the tap up.
XMgt gt ivco sen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMga ga gfb gt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgb gg vint gt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgc ga ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgd gg ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCgg gg vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMgoff gg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp gbias gg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XMfs vdd gg vn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfk vn ivco vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgn gbias vn vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* feedback divider, 1.3: 30 kOhm over 100 kOhm
XRg1 gtap gfb vss sky130_fd_pr__res_high_po_0p35 l=29.1
XRg2 gfb vss vss sky130_fd_pr__res_high_po_0p35 l=99.5
XMgz gbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCgb gbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* TAIL CURRENT
* Class B: vt is the mirror of a 30 uA diode (2.4 mA in Mt). Class C: the
* amplitude loop drives vt, starting from the mirror's voltage.
XMvd vd vd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMvs vd pu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtn vd cb vt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp vd cc vt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvoff vt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCvt vt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* AMPLITUDE DETECTOR
* Followers on the tank: pk rides the larger of outp and outn. The replica
* stands Rdl above L1's tap (36 uA, 0.3 V at tt), so the target follows the
* tank's own DC and the swing settles near 0.9 V differential peak at tt.
XMs1 vdd outp pk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs2 vdd outn pk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsk pk ivco sen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCpk pk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMdl vdr pu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRdl vdr vct vss sky130_fd_pr__res_high_po_0p35 l=8.8
XCdl vdr vct sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XMr vdd vdr rp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrk rp ivco sen vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrpk rp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* AMPLITUDE LOOP
* On in class C only. pfet pair, since pk and rp sit near 0.6 V. vt falls
* as pk rises above rp, so a larger swing lowers the tail current.
XMlt lt pu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMle lte cb lt vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMla la rp lte vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlb vt pk lte vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlc la la vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMld vt la vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT LIMIT
* vt is held under vmx, the gate of a 1/160 replica of Mt at 63 uA (10 mA
* in Mt at the V/R current), so a swing under target (start-up, a band end, the
* DC operating point) cannot take the core past it. The clamp pfet is 8x its
* diode, so it takes the amplifier's 80 uA within about 40 mV of vmx.
XMcs vmx pu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.9 l=0.5 ad=4.321 as=4.321 pd=30.38 ps=30.38
XMmx vmx vmx vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMpdc vgc vgc vmx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMks vgc ivco vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpc vss vgc vt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
.ends olas_vco
