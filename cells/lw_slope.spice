* lw_slope

.subckt lw_slope VDDA VSS PD IB VREF IREF

* power-down inverter
XMPI pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* bias input and tail, 2.5 uA
XMB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; takes IB_REF, 5 uA
XMT nb IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; half of XMB
XMTD nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 ; matches the tail
XMTL tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 ; 2.5 uA tail, wide so V_DS clears vdsat by 59 mV at ss_cold (dev_slope_headroom)

* input pair, weak inversion for tail headroom at 0.7 V
XM1 mir fb tail VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; wide for a low Vgs, which lifts the tail, and short to keep fb light
XM2 gate VREF tail VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; same as XM1
XM3 mir mir VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; long for a low gm, which cuts the mirror's share of the offset to 1.9 mV sigma (dev_slope_mismatch, tt)
XM4 gate mir VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; same as XM3

* pass device and its copy
XMP fb gate src VDDA sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; 10 uA, long for a copy ratio sigma of 0.35 % (dev_slope_mismatch, tt), W/L of 2 keeps the gate at 0.24 V at ss_cold
XMC IREF gate src VDDA sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; 1:1 copy

* 70 kOhm in four segments, I_VR = VREF/R
XR1 fb r1 VSS sky130_fd_pr__res_high_po W=1 L=53
XR2 r1 r2 VSS sky130_fd_pr__res_high_po W=1 L=53
XR3 r2 r3 VSS sky130_fd_pr__res_high_po W=1 L=53
XR4 r3 VSS VSS sky130_fd_pr__res_high_po W=1 L=53

* miller compensation with nulling resistor
XCM gate cz sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.8 pF, 63 deg at ff_hot (stability), and a faster wake than 0.4 pF
XRZ cz fb VSS sky130_fd_pr__res_high_po W=1 L=150 ; 50 kOhm, zero below the second pole, which the pass pair's gate load has lowered

* power-down clamps
XMD1 IB pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMD2 nb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMD3 mir pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMD4 gate PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; pass gate rests low, XMSW holds the leg off

* Supply switch of the pass leg. PD opens both pass sources here, so the pass gate
* can rest at VSS. Parked at VDDA, the gate had to slew 1.2 to 1.4 V on the tail
* current before any I_VR flowed, which took 0.8 us at ss_cold.
XMSW src PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; shared, so its drop cancels in the copy ratio

* estimated wire load
C1 gate VSS 10f
C2 fb VSS 10f
C3 src VSS 10f

.ends lw_slope
