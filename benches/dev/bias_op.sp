lw_bias operating point
vdd vdda 0 {vdd}
vpd pd 0 0
xb vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
* client diodes
vs1 vdda s1 0
xl1 ib_sig ib_sig s1 s1 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vs2 vdda s2 0
xl2 ib_ramp ib_ramp s2 s2 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vs3 vdda s3 0
xl3 ib_cmp ib_cmp s3 s3 sky130_fd_pr__pfet_01v8 W=8 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vs4 vdda s4 0
xl4 ib_ref ib_ref s4 s4 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.control
op
let isig=i(vs1)*1e6
let iramp=i(vs2)*1e6
let icmp=i(vs3)*1e6
let iref=i(vs4)*1e6
let icore=-i(vdd)*1e6
let vpn = v(xb.vp)-v(xb.vn)
echo "isig = $&isig"
echo "iramp = $&iramp"
echo "icmp = $&icmp"
echo "iref = $&iref"
echo "icore = $&icore"
echo "vp = $&v(xb.vp)"
echo "vn = $&v(xb.vn)"
echo "vpn = $&vpn"
echo "vr = $&v(xb.vr)"
echo "vsig = $&v(ib_sig)"
.endc
.end
