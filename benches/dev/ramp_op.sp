ramp chain operating point
vdb vdd_b 0 {vdd}
vds vdd_s 0 {vdd}
vdr vdd_r 0 {vdd}
vdl vdd_l 0 {vdd}
vpd pd 0 0
vref vrefs 0 0.7
rref vrefs vref 1k
vrst vrsts 0 0.23
rrst vrsts vrst 1k
vr rst 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 {vdd}
xb vdd_b 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xs vdd_s 0 pd ib_ref vref irefs lw_slope
viref irefs iref 0
xr vdd_r 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
xl1 ib_sig ib_sig vdd_l vdd_l sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl2 ib_ramp ib_ramp vdd_l vdd_l sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl3 ib_cmp ib_cmp vdd_l vdd_l sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.options method=gear
.control
tran 1n 3u 0 5n
foreach v v(iref) v(xr.kick) v(xr.kickb) v(xr.sum) v(xr.bst) v(xr.d6) v(xr.dbase) v(ramp) i(viref) i(vrst) i(vdr) v(xs.fb)
  meas tran x find $v at=2.9u
end
.endc
.end
