.subckt olas_cml2cmos inp inn out vdd vss

* ---- AC COUPLING --------------------------------------------------------------
Xcc inp ci sky130_fd_pr__cap_mim_m3_1 w=8 l=8                    $ ~130 fF: ~7x the first inverter's input
Xcd inn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3                   $ ~18 fF dummy: inn sees about the load of inp
Xrf ci ob vss sky130_fd_pr__res_high_po_0p35 l=40                $ ~45 kOhm: holds ci at the inverter's trip point

* ---- INVERTERS -----------------------------------------------------------------
* The first inverter runs linear about its own trip point on ~0.4 V of CML
* swing. It is wide for its load because at ss and -40 C its current near the
* trip point, not the fan-out, sets how fast ob moves.
Xmi1n ob ci vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58              $ 3x the second inverter's nfet
Xmi1p ob ci vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16              $ 2x the nfet
* The second inverter's trip point is placed 80-150 mV above ob's rest level
* (standard-Vt nfet, 6:1 pfet). With en low the CML outputs are still, and a
* TSPC clock left near mid-rail makes the chain a ring oscillator, so out must
* rest high instead. The skew also makes the timed rising edge early.
Xmi2n out ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ the falling edge sets no delay
Xmi2p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16              $ drives the first TSPC clock (~10 fF)
Cw_ci ci vss 3f                                                  $ wire load, short local node
Cw_ob ob vss 3f                                                  $ wire load, short local node
Cw_out out vss 3f                                                $ wire load, TSPC node estimate
.ends olas_cml2cmos
