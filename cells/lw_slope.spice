* lw_slope

.subckt lw_slope VDDA VSS PD IB VREF IREF

* power-down inverter
XMPI pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* bias input and tail, 2.5 uA
XMB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; takes IB_REF, 5 uA
XMT nb IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; half of XMB
XMTD nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; matches the tail
XMTL tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 2.5 uA tail

* input pair, weak inversion for tail headroom at 0.7 V
XM1 mir fb tail VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; small, so the feedback node stays fast
XM2 gate VREF tail VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; same as XM1
XM3 mir mir VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; small, mirror pole far above unity gain
XM4 gate mir VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; same as XM3

* pass device and its copy
XMP fb gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 10 uA, copy ratio sigma 0.71 % (dev_slope_mismatch, tt)
XMC IREF gate VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; 1:1 copy

* 70 kOhm in four segments, I_VR = VREF/R
XR1 fb r1 VSS sky130_fd_pr__res_high_po W=1 L=53
XR2 r1 r2 VSS sky130_fd_pr__res_high_po W=1 L=53
XR3 r2 r3 VSS sky130_fd_pr__res_high_po W=1 L=53
XR4 r3 VSS VSS sky130_fd_pr__res_high_po W=1 L=53

* miller compensation with nulling resistor
XCM gate cz sky130_fd_pr__cap_mim_m3_1 W=14 L=14 ; 0.4 pF, 69 deg at ff_hot (stability)
XRZ cz fb VSS sky130_fd_pr__res_high_po W=1 L=120 ; 40 kOhm, zero below the second pole

* power-down clamps
XMD1 IB pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMD2 nb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMD3 mir pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMD4 gate pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* estimated wire load
C1 gate VSS 10f
C2 fb VSS 10f

.ends lw_slope
