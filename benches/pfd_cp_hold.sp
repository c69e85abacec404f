* olas_cp hold: the filter precharged to vmid from 0 V, pump off, hold rising at 110 ns

Vddi vddi 0 {vdd}
Xb vddi rdy iv ic ib ir vm vi vddi 0 0 olas_bias
Xlv iv iv 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xlc ic ic 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlb ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdd vdd 0 {vdd}
Vhold hold 0 pwl(0 0 110n 0 110.1n {vdd})
Xcp 0 vdd 0 vdd vctrl c1 vm hold 0 vdd vdd 0 0 ir vdd 0 olas_cp
Xlpf vctrl c1 0 olas_lpf
.ic v(vctrl)=0 v(c1)=0

.option method=trap
.control
set num_threads=1
tran 0.5n 360n 0 0.5n
* last time either node is more than 5 mV from vmid
let vm = v(vm)
let ev = abs(v(vctrl) - vm)
let ec = abs(v(c1) - vm)
let bad = (ev gt 0.005) + (ec gt 0.005)
let ix = vector(length(time))
let hold_settle_ns = (time[vecmax((bad gt 0)*ix)] - 110n)*1e9
let n = length(time)
let hold_final_mv = vecmax(ev[n-10,n-1])*1e3
let t = vecmax(ec[n-10,n-1])*1e3
if t > hold_final_mv
  let hold_final_mv = t
end
print hold_settle_ns hold_final_mv
.endc
.end
