.subckt olas_cml2cmos inp inn out vdd vss
* SELF-BIASED AMPLIFIER
* No bias pin and no enable: while the CML /2 is off its inputs rest at vdd and
* this branch and the inverters still draw their current.
Xm1 a inp s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ input pair: gain ~3 on the CML swing
Xm2 o inn s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ input pair
Xm3 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ mirror diode, lvt: the 0.15 um pfet starves the branch at ss -40 C
Xm4 o a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ mirror output
Xm5 s a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ self-biased tail, ~0.2-0.3 mA: more current pulls a down, less gate
* AC-COUPLED INVERTERS
Xcc o ci sky130_fd_pr__cap_mim_m3_1 w=5 l=5                     $ ~50 fF: 10x the inverter's input, 95 % of the swing
Xrf ci ob vss sky130_fd_pr__res_high_po_0p35 l=40               $ ~45 kOhm feedback: holds ci at the trip point
Xmi1n ob ci vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ first inverter
Xmi1p ob ci vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ first inverter; 2x the nfet
Xmi2n out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ second inverter: drives the first TSPC clock (~6 fF)
Xmi2p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ second inverter
Cw_a a vss 3f                                                    $ wire load, short local node
Cw_o o vss 3f                                                    $ wire load, short local node
Cw_ci ci vss 3f                                                  $ wire load, short local node
Cw_ob ob vss 3f                                                  $ wire load, short local node
Cw_out out vss 3f                                                $ wire load, TSPC node estimate
.ends olas_cml2cmos
