ramp slope and linearity at three codes
vdb vdd_b 0 {vdd}
vds vdd_s 0 {vdd}
vdr vdd_r 0 {vdd}
vdl vdd_l 0 {vdd}
vpd pd 0 0
vref vrefs 0 0.7
rref vrefs vref 1k
vrst vrsts 0 0.23
rrst vrsts vrst 1k
vr rsts 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rr rsts rst 1k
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
xl1 ib_sig ib_sig vdd_l vdd_l sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl2 ib_ramp ib_ramp vdd_l vdd_l sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xl3 ib_cmp ib_cmp vdd_l vdd_l sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.options method=gear
.save v(ramp) i(vdb) i(vds) i(vdr) i(vrst) v(iref) v(xr.sum) v(xr.vb) v(xr.co)
.control
define slopes() 0
foreach code 64 0 127
  if $code = 0
    alter vt6 dc = 0
  end
  if $code = 127
    alter vt0 dc = 1.8
    alter vt1 dc = 1.8
    alter vt2 dc = 1.8
    alter vt3 dc = 1.8
    alter vt4 dc = 1.8
    alter vt5 dc = 1.8
    alter vt6 dc = 1.8
  end
  tran 1n 11u 0 5n
  meas tran ib find i(vdb) at=2.9u
  meas tran is find i(vds) at=2.9u
  meas tran ir find i(vdr) at=2.9u
  meas tran iramp find i(vrst) at=2.9u
  meas tran vsum find v(xr.sum) at=2.9u
  meas tran vb find v(xr.vb) at=2.9u
  meas tran vco find v(xr.co) at=2.9u
  meas tran viref find v(iref) at=2.9u
  meas tran t23 when v(ramp)=0.25 cross=last
  meas tran t78 when v(ramp)=0.78 cross=last
  let s = 0.53/(t78-t23)/1e6
  echo "slope_$code = $&s"
  let worst = 0
  foreach v 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.73
    meas tran ta when v(ramp)=$v cross=last
    let vb2 = $v + 0.05
    meas tran tb when v(ramp)=$&vb2 cross=last
    let sl = 0.05/(tb-ta)/1e6
    let dev = abs(sl/s - 1)*100
    let worst = max(worst, dev)
  end
  echo "lin_$code = $&worst"
end
.endc
.end
