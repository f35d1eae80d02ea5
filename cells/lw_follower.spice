* lw_follower PMOS source follower

.subckt lw_follower VDDA VSS PD IB IN OUT

* power-down complement
XPI1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPI0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* bias diode and current source
* The mirror sits near threshold to stay saturated at 0.11 V, where pfet_01v8
* matches poorly, so it is made large. It still sets most of the offset
* between the two followers.
XMB IB IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=3 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; 5 uA from IB, large for matching
XMC OUT IB VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=3 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; 3 uA, vdsat 64 mV at ss_cold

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
