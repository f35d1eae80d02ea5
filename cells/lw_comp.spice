* lw_comp ramp comparator

.subckt lw_comp VDDA VSS PD IB INP INN OUT

* power-down complement
XPI1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPI0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* bias from IB
XMB0 IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 10 uA from IB
XMB1 NB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; 5 uA copy
XMB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; tail unit, 5 uA
XMB3 IB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMB4 NB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* preamp, first stage
* XC1 sets the preamp pole near 22 MHz, which bounds the noise band of
* both followers; the lag it adds is the same at every common mode.
XT1 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; 20 uA, saturated at 0.15 V
XM1P O1N INP T1 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=5.8 pd=45 ps=45 ; 20 um2 for matching
XM1N O1P INN T1 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=5.8 pd=45 ps=45
* Each load is six series segments of the kit's 0.69 um high-po, which its generator
* draws and the layout interleaves. They keep the former 48 kOhm in a third of the height
* of 1.41 um segments, and their mismatch adds about 0.2 mV of offset.
XR1P1 VDDA R1P1 VSS sky130_fd_pr__res_high_po_0p69 L=15.45 ; 48 kOhm in all, 0.5 V drop, gain 11
XR1P2 R1P1 R1P2 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1P3 R1P2 R1P3 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1P4 R1P3 R1P4 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1P5 R1P4 R1P5 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1P6 R1P5 O1N VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1N1 VDDA R1N1 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1N2 R1N1 R1N2 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1N3 R1N2 R1N3 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1N4 R1N3 R1N4 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1N5 R1N4 R1N5 VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XR1N6 R1N5 O1P VSS sky130_fd_pr__res_high_po_0p69 L=15.45
XC1 O1P O1N sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 ; 43 fF across

* preamp, second stage
XT2 T2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; 10 uA
XM2P O2N O1P T2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion for gm
XM2N O2P O1N T2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* six segments of the kit's 0.35 um high-po, as 0.5 um is not a drawn width
XR2P1 VDDA R2P1 VSS sky130_fd_pr__res_high_po_0p35 L=14.15 ; 98 kOhm in all, sets the third stage's common mode
XR2P2 R2P1 R2P2 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2P3 R2P2 R2P3 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2P4 R2P3 R2P4 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2P5 R2P4 R2P5 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2P6 R2P5 O2N VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2N1 VDDA R2N1 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2N2 R2N1 R2N2 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2N3 R2N2 R2N3 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2N4 R2N3 R2N4 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2N5 R2N4 R2N5 VSS sky130_fd_pr__res_high_po_0p35 L=14.15
XR2N6 R2N5 O2P VSS sky130_fd_pr__res_high_po_0p35 L=14.15

* third stage to one rail-to-rail node
XT3 T3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1 ; 10 uA
XM3P D3N O2P T3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a quarter of the gate on O2, offset divided by the preamp gain
XM3N D3P O2N T3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3N D3N D3N VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short, low |Vgs| for headroom
XL3P D3P D3P VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3N DEC D3N VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3P D4 D3P VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4D D4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the gates on D4, half the drain on DEC
XN4O DEC D4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLR DEC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; no floating gate in PD

* output, low in PD
XI1P DECB DEC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; weak pull-up lowers the threshold, so DEC rises less before OUT fires
XI1N DECB DEC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XO1P OX DECB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; nor, drives one buf_2
XO2P OUT PD OX VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XO1N OUT DECB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XO2N OUT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
.ends
