* olas_tspc_div2: true single-phase-clock divide-by-2. A positive-edge TSPC
* flip-flop (p-latch, precharged n-stage, n-latch) whose inverting output q is
* fed back to its input, so each rising clk edge toggles q; qb is q buffered
* and drives the next stage. nfets lvt; pfets are pfet_01v8 at 0.15 um (the lvt
* pfet's 0.35 um minimum length would halve its drive).
* Budget (Olas blocks): the first stage toggles at >= 2.6 GHz at ss.
.subckt olas_tspc_div2 clk q qb vdd vss
* stage 1, p-latch: n1 = not q while clk is low
Xm1 p1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58           $ series pfet pair: 1.5 um each for a fast n1 rise
Xm2 n1 clk p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ clocked pfet
Xm3 n1 q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ single nfet pulls n1 down
* stage 2, precharged while clk is low, evaluates not n1 on the rising edge
Xm4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ precharge pfet
Xm5 n2 n1 x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ series nfet pair: the critical discharge path
Xm6 x clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ clocked foot
* stage 3, n-latch: q = not n2 while clk is high
Xm7 q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ pull-up of q
Xm8 q clk y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ clocked series nfet
Xm9 y n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ data nfet
* output buffer
Xm10 qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ inverter, isolates q from the next clock load
Xm11 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             $ inverter
Cw_p1 p1 vss 1f                                                  $ wire load, short internal node
Cw_n1 n1 vss 3f                                                  $ wire load, TSPC node estimate
Cw_n2 n2 vss 3f                                                  $ wire load, TSPC node estimate
Cw_q q vss 3f                                                    $ wire load, TSPC node estimate
Cw_qb qb vss 3f                                                  $ wire load, TSPC node estimate
.ends olas_tspc_div2
