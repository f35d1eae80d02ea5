device characterization
vdd vdd 0 {vdd}
* nmos diodes, W=4, current 1u and 10u
.subckt ndi d L=1 W=4
xn d d 0 0 sky130_fd_pr__nfet_01v8 W={W} L={L} ad={W*0.29} as={W*0.29} pd={2*W+0.58} ps={2*W+0.58} nf=1
.ends
.subckt pdi d vdd L=1 W=4
xp d d vdd vdd sky130_fd_pr__pfet_01v8 W={W} L={L} ad={W*0.29} as={W*0.29} pd={2*W+0.58} ps={2*W+0.58} nf=1
.ends
i1 0 n1 1u
x1 n1 ndi L=0.5
i2 0 n2 1u
x2 n2 ndi L=1
i3 0 n3 1u
x3 n3 ndi L=2
i4 0 n4 1u
x4 n4 ndi L=4
i5 0 n5 1u
x5 n5 ndi L=8
i6 p1 0 1u
x6 p1 vdd pdi L=0.5
i7 p2 0 1u
x7 p2 vdd pdi L=1
i8 p3 0 1u
x8 p3 vdd pdi L=2
i9 p4 0 1u
x9 p4 vdd pdi L=4
i10 0 n6 0.047u
x10 n6 ndi L=8 W=0.5
i11 0 n7 0.047u
x11 n7 ndi L=4 W=1
i12 0 n8 0.047u
x12 n8 ndi L=2 W=2
xr vdd r 0 sky130_fd_pr__res_high_po W=1 L=100
vr r 0 0
xc vdd 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.control
op
echo "vn_l05 = $&v(n1)"
echo "vn_l1 = $&v(n2)"
echo "vn_l2 = $&v(n3)"
echo "vn_l4 = $&v(n4)"
echo "vn_l8 = $&v(n5)"
let a=v(vdd)-v(p1)
echo "vp_l05 = $&a"
let a=v(vdd)-v(p2)
echo "vp_l1 = $&a"
let a=v(vdd)-v(p3)
echo "vp_l2 = $&a"
let a=v(vdd)-v(p4)
echo "vp_l4 = $&a"
echo "unit_w05l8 = $&v(n6)"
echo "unit_w1l4 = $&v(n7)"
echo "unit_w2l2 = $&v(n8)"
let r = v(vdd)/i(vr)/1000
echo "r_w1l100_k = $&r"
ac lin 1 1e6 1e6
let c = -imag(i(vdd))/(2*pi*1e6)/1e-15
echo "cmim_400um2_ff = $&c"
.endc
.end
