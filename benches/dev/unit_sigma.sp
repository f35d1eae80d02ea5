trim unit current spread at 47 nA, separate instances in one mismatch sample

* supplies and the shared gate line, set by a 64-unit diode of each size at 64 x 47 nA
vdda vdda 0 {vdd}
vd drain 0 0.5

* 1 x 4 um units
iref_a vdda g_a 3.04u
xd_a g_a g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=64 mult=64
va0 drain da0 0
xa0 da0 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va1 drain da1 0
xa1 da1 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va2 drain da2 0
xa2 da2 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va3 drain da3 0
xa3 da3 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va4 drain da4 0
xa4 da4 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va5 drain da5 0
xa5 da5 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va6 drain da6 0
xa6 da6 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va7 drain da7 0
xa7 da7 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va8 drain da8 0
xa8 da8 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va9 drain da9 0
xa9 da9 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va10 drain da10 0
xa10 da10 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va11 drain da11 0
xa11 da11 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va12 drain da12 0
xa12 da12 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va13 drain da13 0
xa13 da13 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va14 drain da14 0
xa14 da14 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va15 drain da15 0
xa15 da15 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va16 drain da16 0
xa16 da16 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va17 drain da17 0
xa17 da17 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va18 drain da18 0
xa18 da18 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va19 drain da19 0
xa19 da19 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va20 drain da20 0
xa20 da20 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va21 drain da21 0
xa21 da21 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va22 drain da22 0
xa22 da22 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
va23 drain da23 0
xa23 da23 g_a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* 0.42 x 10 um units
iref_b vdda g_b 3.04u
xd_b g_b g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=64 mult=64
vb0 drain db0 0
xb0 db0 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb1 drain db1 0
xb1 db1 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb2 drain db2 0
xb2 db2 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb3 drain db3 0
xb3 db3 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb4 drain db4 0
xb4 db4 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb5 drain db5 0
xb5 db5 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb6 drain db6 0
xb6 db6 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb7 drain db7 0
xb7 db7 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb8 drain db8 0
xb8 db8 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb9 drain db9 0
xb9 db9 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb10 drain db10 0
xb10 db10 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb11 drain db11 0
xb11 db11 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb12 drain db12 0
xb12 db12 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb13 drain db13 0
xb13 db13 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb14 drain db14 0
xb14 db14 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb15 drain db15 0
xb15 db15 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb16 drain db16 0
xb16 db16 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb17 drain db17 0
xb17 db17 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb18 drain db18 0
xb18 db18 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb19 drain db19 0
xb19 db19 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb20 drain db20 0
xb20 db20 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb21 drain db21 0
xb21 db21 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb22 drain db22 0
xb22 db22 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vb23 drain db23 0
xb23 db23 g_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* 0.5 x 8 um units
iref_c vdda g_c 3.04u
xd_c g_c g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=64 mult=64
vc0 drain dc0 0
xc0 dc0 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc1 drain dc1 0
xc1 dc1 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc2 drain dc2 0
xc2 dc2 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc3 drain dc3 0
xc3 dc3 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc4 drain dc4 0
xc4 dc4 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc5 drain dc5 0
xc5 dc5 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc6 drain dc6 0
xc6 dc6 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc7 drain dc7 0
xc7 dc7 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc8 drain dc8 0
xc8 dc8 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc9 drain dc9 0
xc9 dc9 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc10 drain dc10 0
xc10 dc10 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc11 drain dc11 0
xc11 dc11 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc12 drain dc12 0
xc12 dc12 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc13 drain dc13 0
xc13 dc13 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc14 drain dc14 0
xc14 dc14 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc15 drain dc15 0
xc15 dc15 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc16 drain dc16 0
xc16 dc16 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc17 drain dc17 0
xc17 dc17 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc18 drain dc18 0
xc18 dc18 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc19 drain dc19 0
xc19 dc19 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc20 drain dc20 0
xc20 dc20 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc21 drain dc21 0
xc21 dc21 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc22 drain dc22 0
xc22 dc22 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
vc23 drain dc23 0
xc23 dc23 g_c 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* 0.42 x 16 um units
iref_d vdda g_d 3.04u
xd_d g_d g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=64 mult=64
vd0 drain dd0 0
xd0 dd0 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd1 drain dd1 0
xd1 dd1 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd2 drain dd2 0
xd2 dd2 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd3 drain dd3 0
xd3 dd3 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd4 drain dd4 0
xd4 dd4 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd5 drain dd5 0
xd5 dd5 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd6 drain dd6 0
xd6 dd6 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd7 drain dd7 0
xd7 dd7 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd8 drain dd8 0
xd8 dd8 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd9 drain dd9 0
xd9 dd9 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd10 drain dd10 0
xd10 dd10 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd11 drain dd11 0
xd11 dd11 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd12 drain dd12 0
xd12 dd12 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd13 drain dd13 0
xd13 dd13 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd14 drain dd14 0
xd14 dd14 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd15 drain dd15 0
xd15 dd15 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd16 drain dd16 0
xd16 dd16 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd17 drain dd17 0
xd17 dd17 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd18 drain dd18 0
xd18 dd18 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd19 drain dd19 0
xd19 dd19 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd20 drain dd20 0
xd20 dd20 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd21 drain dd21 0
xd21 dd21 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd22 drain dd22 0
xd22 dd22 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
vd23 drain dd23 0
xd23 dd23 g_d 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

.control
op
let c_a = vector(24)
let c_a[0] = i(va0)
let c_a[1] = i(va1)
let c_a[2] = i(va2)
let c_a[3] = i(va3)
let c_a[4] = i(va4)
let c_a[5] = i(va5)
let c_a[6] = i(va6)
let c_a[7] = i(va7)
let c_a[8] = i(va8)
let c_a[9] = i(va9)
let c_a[10] = i(va10)
let c_a[11] = i(va11)
let c_a[12] = i(va12)
let c_a[13] = i(va13)
let c_a[14] = i(va14)
let c_a[15] = i(va15)
let c_a[16] = i(va16)
let c_a[17] = i(va17)
let c_a[18] = i(va18)
let c_a[19] = i(va19)
let c_a[20] = i(va20)
let c_a[21] = i(va21)
let c_a[22] = i(va22)
let c_a[23] = i(va23)
let m_a = mean(c_a)
let s_a = sqrt(mean((c_a - m_a)^2)) / m_a * 100
let vg_a = v(g_a)
echo "sigma_a_pct = $&s_a"
echo "mean_a_na = $&m_a"
echo "gate_a_v = $&vg_a"
let c_b = vector(24)
let c_b[0] = i(vb0)
let c_b[1] = i(vb1)
let c_b[2] = i(vb2)
let c_b[3] = i(vb3)
let c_b[4] = i(vb4)
let c_b[5] = i(vb5)
let c_b[6] = i(vb6)
let c_b[7] = i(vb7)
let c_b[8] = i(vb8)
let c_b[9] = i(vb9)
let c_b[10] = i(vb10)
let c_b[11] = i(vb11)
let c_b[12] = i(vb12)
let c_b[13] = i(vb13)
let c_b[14] = i(vb14)
let c_b[15] = i(vb15)
let c_b[16] = i(vb16)
let c_b[17] = i(vb17)
let c_b[18] = i(vb18)
let c_b[19] = i(vb19)
let c_b[20] = i(vb20)
let c_b[21] = i(vb21)
let c_b[22] = i(vb22)
let c_b[23] = i(vb23)
let m_b = mean(c_b)
let s_b = sqrt(mean((c_b - m_b)^2)) / m_b * 100
let vg_b = v(g_b)
echo "sigma_b_pct = $&s_b"
echo "mean_b_na = $&m_b"
echo "gate_b_v = $&vg_b"
let c_c = vector(24)
let c_c[0] = i(vc0)
let c_c[1] = i(vc1)
let c_c[2] = i(vc2)
let c_c[3] = i(vc3)
let c_c[4] = i(vc4)
let c_c[5] = i(vc5)
let c_c[6] = i(vc6)
let c_c[7] = i(vc7)
let c_c[8] = i(vc8)
let c_c[9] = i(vc9)
let c_c[10] = i(vc10)
let c_c[11] = i(vc11)
let c_c[12] = i(vc12)
let c_c[13] = i(vc13)
let c_c[14] = i(vc14)
let c_c[15] = i(vc15)
let c_c[16] = i(vc16)
let c_c[17] = i(vc17)
let c_c[18] = i(vc18)
let c_c[19] = i(vc19)
let c_c[20] = i(vc20)
let c_c[21] = i(vc21)
let c_c[22] = i(vc22)
let c_c[23] = i(vc23)
let m_c = mean(c_c)
let s_c = sqrt(mean((c_c - m_c)^2)) / m_c * 100
let vg_c = v(g_c)
echo "sigma_c_pct = $&s_c"
echo "mean_c_na = $&m_c"
echo "gate_c_v = $&vg_c"
let c_d = vector(24)
let c_d[0] = i(vd0)
let c_d[1] = i(vd1)
let c_d[2] = i(vd2)
let c_d[3] = i(vd3)
let c_d[4] = i(vd4)
let c_d[5] = i(vd5)
let c_d[6] = i(vd6)
let c_d[7] = i(vd7)
let c_d[8] = i(vd8)
let c_d[9] = i(vd9)
let c_d[10] = i(vd10)
let c_d[11] = i(vd11)
let c_d[12] = i(vd12)
let c_d[13] = i(vd13)
let c_d[14] = i(vd14)
let c_d[15] = i(vd15)
let c_d[16] = i(vd16)
let c_d[17] = i(vd17)
let c_d[18] = i(vd18)
let c_d[19] = i(vd19)
let c_d[20] = i(vd20)
let c_d[21] = i(vd21)
let c_d[22] = i(vd22)
let c_d[23] = i(vd23)
let m_d = mean(c_d)
let s_d = sqrt(mean((c_d - m_d)^2)) / m_d * 100
let vg_d = v(g_d)
echo "sigma_d_pct = $&s_d"
echo "mean_d_na = $&m_d"
echo "gate_d_v = $&vg_d"
.endc
.end
