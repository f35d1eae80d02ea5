lw_ramp slope and linearity at codes 0, 64 and 127

* supplies and inputs
vdda vdda 0 {vdd}
vpd pd 0 0
vref vref_src 0 0.7
rref vref_src vref 1k
vrst vrst_src 0 0.23
rrst vrst_src vrst 1k

* reset released at 3 us
vrst_ctl rst_src 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rrst_ctl rst_src rst 1k

* trim code, set between runs
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0

* chain with stand-in client diodes
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xslope vdda 0 pd ib_ref vref iref lw_slope
xramp vdda 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp
xload_sig ib_sig ib_sig vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_ramp ib_ramp ib_ramp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_cmp ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

.options method=gear
.save v(ramp) v(vdda)

.control
set worst = 0
set high = 0
foreach code 0 64 127
  if $code = 64
    alter vt6 dc = $high
  end
  if $code = 127
    foreach bit vt0 vt1 vt2 vt3 vt4 vt5
      alter $bit dc = $high
    end
  end
  echo "running code $code"
  tran 1n 12u 0 5n
  let supply = v(vdda)[0]
  set high = $&supply

  * mean slope from 0.235 to 0.785 V
  meas tran t_start when v(ramp)=0.235 cross=last
  meas tran t_end when v(ramp)=0.785 cross=last
  let slope = 0.55/(t_end - t_start)/1e6
  echo "slope_$code = $&slope"

  * local slope in 50 mV steps against the mean
  foreach low 0.235 0.285 0.335 0.385 0.435 0.485 0.535 0.585 0.635 0.685 0.735
    let top = $low + 0.05
    meas tran t_low when v(ramp)=$low cross=last
    meas tran t_top when v(ramp)=$&top cross=last
    let local = 0.05/(t_top - t_low)/1e6
    let worst = max($worst, abs(local/slope - 1)*100)
    set worst = $&worst
  end
end
echo "lin_pct = $worst"
.endc
.end
