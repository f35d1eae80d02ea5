block supply currents awake and asleep
vdb vdd_b 0 {vdd}
vds vdd_s 0 {vdd}
vdr vdd_r 0 {vdd}
vdl vdd_l 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
rpd pd_src pd 1k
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
xs vdd_s 0 pd ib_ref vref iref lw_slope
xr vdd_r 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
vsig vdd_l l1 0
xl1 ib_sig ib_sig l1 l1 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vramp vdd_l l2 0
xl2 ib_ramp ib_ramp l2 l2 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vcmp vdd_l l3 0
xl3 ib_cmp ib_cmp l3 l3 sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.options method=gear
.control
tran 2n 8u 0 10n
foreach src vdb vds vdr vdl vsig vramp vcmp vrst
  meas tran sleep_$src avg i($src) from=4u to=4.9u
  meas tran awake_$src avg i($src) from=7.5u to=8u
end
meas tran iref avg v(xs.fb) from=7.5u to=8u
.endc
.end
