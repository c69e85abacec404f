.subckt olas_tspc_div2 clk q qb vdd vss

* ---- P-LATCH: N1 = NOT Q WHILE CLK IS LOW --------------------------------------
* pfets are pfet_01v8 at 0.15 um because the lvt pfet's 0.35 um minimum length
* would halve their drive.
Xm1 p1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ series pfet pair: 1.5 um each for a fast n1 rise
Xm2 n1 clk p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ clocked pfet
Xm3 n1 q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ single nfet pulls n1 down

* ---- PRECHARGED STAGE: EVALUATES NOT N1 ON THE RISING EDGE -----------------------
Xm4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ precharge pfet
Xm5 n2 n1 x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ series nfet pair
Xm6 x clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ clocked foot

* ---- N-LATCH: Q = NOT N2 WHILE CLK IS HIGH ---------------------------------------
Xm7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ pull-up of q
Xm8 q clk y vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ clocked series nfet: q falling is the path to qb rising
Xm9 y n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ data nfet, 3 um with m8 for the q fall

* ---- OUTPUT ---------------------------------------------------------------------
* qb rising clocks the next stage (or the PFD and the logic on fb), so the
* inverter is skewed toward its pfet.
Xm10 qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ the falling edge sets no delay
Xm11 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16      $ 6 um: fb carries two kit flip-flops and 20 fF of route
Cw_p1 p1 vss 1f                                                  $ wire load, short internal node
Cw_n1 n1 vss 3f                                                  $ wire load, TSPC node estimate
Cw_n2 n2 vss 3f                                                  $ wire load, TSPC node estimate
Cw_q q vss 3f                                                    $ wire load, TSPC node estimate
Cw_qb qb vss 3f                                                  $ wire load, TSPC node estimate
.ends olas_tspc_div2
