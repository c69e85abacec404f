.subckt olas_cml_div2 inp inn outp outn en ibias vdd vss

* ENABLE
* With en low the tails and the clock-bias replica carry no current and the
* outputs rise to vdd (outn a little lower, the bleed below), so the converter
* and the TSPC chain rest in a defined state.
Xmeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ static inverter, minimum size
Xmepi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ 2x the nfet for a mid trip point
Xmsw ibias en nb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ pass switch: 50 uA at ~25 mV drop (pin ~0.67 V)
Xmoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ grounds the mirror gate when off

* TAIL REFERENCE
* 50 uA diode, mirrored x14 to 0.7 mA a latch.
Xmb0 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ unit 5/0.3 (10 uA/um: Vdsat ~0.12 V for the tail); 2x min L
Xcb0 nb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10               $ 0.2 pF: keeps clock kick-back off the tail gates

* CLOCK-GATE BIAS
* Clock-device replica over 0.25 V, 50 uA.
* vcb = Vgs(clock device at its balanced density) + 50 uA x ~6.7 kOhm, so the
* tails keep ~0.2-0.25 V of Vds at every corner.
Xmbm pd nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58       $ one unit: 50 uA, charges vcb in a few ns at start
Xmpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ pfet diode, turns the 50 uA round
Xmps vcb pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ sources 50 uA into the replica stack
Xmcd vcb vcb vtd vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38  $ clock device density: 12 um at 175 uA = 3.4 um at 50 uA
Xrr vtd vss vss sky130_fd_pr__res_high_po_0p35 l=5             $ ~6.7 kOhm: ~0.3 V at 47 uA; the tails keep ~0.23 V (Vdsat ~0.12 V)
Xcvcb vcb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7               $ 0.1 pF: the sides cancel at vcb, this takes the 2f ripple

* AC COUPLING FROM THE TANK
Xccp inp ckp sky130_fd_pr__cap_mim_m3_1 w=10 l=7               $ ~140 fF: ~75 % of the swing reaches the clock gates
Xccn inn ckn sky130_fd_pr__cap_mim_m3_1 w=10 l=7               $ same, other side
Xrbp ckp vcb vss sky130_fd_pr__res_high_po_0p35 l=17           $ ~20 kOhm: high-pass corner ~50 MHz, far below 3.45 GHz
Xrbn ckn vcb vss sky130_fd_pr__res_high_po_0p35 l=17           $ same, other side
Cw_ckp ckp vss 8f                                              $ wire load, CML node estimate
Cw_ckn ckn vss 8f                                              $ wire load, CML node estimate

* START-UP OFFSET
* A permanent ~8 uA bleed on outn.
* A mismatch-free pair has a balanced equilibrium (outp = outn) that the clock
* cannot leave (a noiseless transient stays there); a few mV of built-in
* offset removes that state and costs ~20 uW.
Xmbl outn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ long: ~10 uA at full Vgs, ~10 mV on the load

* MASTER LATCH
* Tracks while ckp is high, data from the slave inverted.
Xmt1 t1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.3 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64   $ tail 0.7 mA: 14 unit fingers
Xmc1 c1a ckp t1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32  $ clock pair: 2 um fingers, near weak inversion, steers 0.7 mA on ~0.2 V diff
Xmc2 c1b ckn t1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   $ clock pair, hold side
Xmd1 mn outn c1a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ data pair: moderate inversion, gm/I ~12/V at 175 uA
Xmd2 mp outp c1a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ data pair (cross-wired: the master takes the slave inverted)
Xmx1 mn mp c1b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74    $ regenerative pair: 10 um for gm*R > 1.5 at 125 C, ff (low R)
Xmx2 mp mn c1b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74    $ regenerative pair
Xrl1 vdd mp vss sky130_fd_pr__res_high_po_2p85 l=6                $ ~940 Ohm: gm*R margin at 125 C with low R; <= 0.66 V swing
Xrl2 vdd mn vss sky130_fd_pr__res_high_po_2p85 l=6                $ ~940 Ohm
Cw_mp mp vss 8f                                                   $ wire load, CML node estimate
Cw_mn mn vss 8f                                                   $ wire load, CML node estimate

* SLAVE LATCH
* Tracks while ckn is high, data from the master.
Xmt2 t2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.3 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64   $ tail 0.7 mA: 14 unit fingers
Xmc3 c2a ckn t2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   $ clock pair, track side
Xmc4 c2b ckp t2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   $ clock pair, hold side
Xmd3 outn mp c2a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ data pair
Xmd4 outp mn c2a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ data pair
Xmx3 outn outp c2b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ regenerative pair
Xmx4 outp outn c2b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ regenerative pair
Xrl3 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=6              $ ~940 Ohm
Xrl4 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=6              $ ~940 Ohm
Cw_outp outp vss 8f                                               $ wire load, CML node estimate
Cw_outn outn vss 8f                                               $ wire load, CML node estimate
.ends olas_cml_div2
