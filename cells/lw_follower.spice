* lw_follower PMOS source follower

.subckt lw_follower VDDA VSS PD IB IN OUT

* power-down complement
XPI1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPI0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* bias diode and current source
XMB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=1.5 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 ; 5 uA from IB
XMC OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=1.5 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 ; 3 uA, vdsat 66 mV at ss_cold

* follower, body on source
* L stays near 0.2 um because a long pfet_01v8 shifts by more than 1 V and
* would lift OUT above VDDA.
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8 W=100 L=0.2 nf=10 ad=14.5 as=14.5 pd=129 ps=129 ; 20 um2 for matching

* power-down switches
XMS IB PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; source gate to VDDA
XMD OUT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; keeps OUT from floating

* estimated wire load
CW OUT VSS 20f
.ends
