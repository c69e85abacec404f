* olas_pfd and olas_cp at code 6 over the ref-fb delay, -1.1 to +1.1 reference periods, out held at vmid

.param per=8.3333n dref=2n dfb=2n

Vddi vddi 0 {vdd}
Xbias vddi rdy iv ic ib ir vm vi vddi 0 0 olas_bias
Xlv iv iv 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xlc ic ic 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xlb ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref and fb through equal kit buffers, so the delay at the PFD pins is dfb - dref
Vddk vddk 0 {vdd}
Vdd vdd 0 {vdd}
Vrs rs 0 pulse(0 {vdd} {dref} 100p 100p {per/2-100p} {per})
Vfs fs 0 pulse(0 {vdd} {dfb} 100p 100p {per/2-100p} {per})
Xbr rs 0 0 vddk vddk ref sky130_fd_sc_hd__buf_2
Xbf fs 0 0 vddk vddk fb sky130_fd_sc_hd__buf_2
Cw_ref ref 0 20f
Cw_fb fb 0 20f
Venp enp 0 pwl(0 0 1n 0 1.05n {vdd})
Xpfd ref fb up upb dn dnb enp vdd 0 olas_pfd
Xcp up upb dn dnb out c1 vm 0 0 vdd vdd 0 vdd ir vdd 0 olas_cp
Vout out 0 {vdd/2}
Vc1 c1 0 {vdd/2}

.option method=trap
.control
set num_threads=1
let per = 8.3333e-9
let range_per_ns = per*1e9
print range_per_ns

* The later edge starts |x| periods after the earlier one, so beyond one
* period the PFD sees the extra edge and the charge wraps. Net charge into
* out a cycle over the 3rd and 4th cycles of the earlier input.
set j = 0
foreach x -1.1 -0.95 -0.9 -0.85 -0.8 -0.5 0 0.5 0.8 0.85 0.9 0.95 1.1
  let d = $x*per
  let a = 2e-9
  let b = 2e-9
  if d ge 0
    let b = 2e-9 + d
  else
    let a = 2e-9 - d
  end
  alterparam dref=$&a
  alterparam dfb=$&b
  reset
  tran 40p 36n 0 40p
  meas tran q integ i(vout) from=18.667n to=35.333n
  let range_x_$j = $x
  let range_fc_$j = q/2*1e15
  unlet q
  print range_x_$j range_fc_$j
  let t = $j + 1
  set j = "$&t"
end
let range_points = $j
print range_points
.endc
.end
