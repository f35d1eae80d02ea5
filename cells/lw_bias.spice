* lw_bias

.subckt lw_bias VDDA VSS PD IB_SIG IB_RAMP IB_CMP IB_REF

* power-down inverter
XMPI pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* beta multiplier core, 4 uA a branch
XMP1 vn vp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; L=2 for mirror accuracy
XMP2 vp vp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 ; same as XMP1
XMN1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 m=4 mult=4 ; 4 units of 1 uA
XMN2 vp vn vr VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 m=16 mult=16 ; K = 4
XR1 vr VSS VSS sky130_fd_pr__res_high_po W=1 L=66 ; sets 4 uA

* start-up injector, on while arm is low
XMI1 si PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; long for low leakage in PD
XMI2 vn arm si VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; weak kick, little overshoot

* start-up latch, armed by power-up or PD and cleared by a core copy
XMD arm vp VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; twice XMP2
XMK arm armb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; weak, a few uA
XMR arm PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMAP armb arm VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMAN armb arm VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* hold the armed state through a fast supply ramp
XCA arm VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; outweighs the junctions on arm
XCB VDDA armb sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* power-down clamps
XMPD1 vp pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMPD2 vn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* output sinks in core units
XMO1 IB_SIG vn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=4 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 m=5 mult=5 ; 5 uA, four times the core unit's area so the two followers match
XMO2 IB_RAMP vn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=4 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 m=5 mult=5 ; 5 uA, same as XMO1
XMO3 IB_CMP vn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 m=10 mult=10 ; 10 uA
XMO4 IB_REF vn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 m=5 mult=5 ; 5 uA

* estimated wire load
C1 vp VSS 20f
C2 vn VSS 30f

.ends lw_bias
