* lw_follower_pair signal and replica followers

.subckt lw_follower_pair VDDA VSS PD IB_SIG IB_RAMP IN_SIG IN_RAMP OUT_SIG OUT_RAMP

* power-down complement, shared
XPI1 PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPI0 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* bias diodes and current sources, one common-centroid array of 32 units
* The units sit near threshold to stay saturated at 0.11 V, where pfet_01v8
* matches poorly, so they are large. They still set most of the random offset
* between the two followers.
XMBS IB_SIG IB_SIG VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=3 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; 5 uA from IB_SIG
XMCS OUT_SIG IB_SIG VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=3 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; 3 uA, vdsat 64 mV at ss_cold
XMBR IB_RAMP IB_RAMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=3 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; same as XMBS
XMCR OUT_RAMP IB_RAMP VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=3 m=6 mult=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 ; same as XMCS

* followers, body on source
* L stays near 0.2 um because a long pfet_01v8 shifts by more than 1 V and
* would lift the outputs above VDDA. Eight fingers of 12.5 um instead of ten
* of 10 um, so each well group of the layout holds an even count and ends on
* its source.
XMFS VSS IN_SIG OUT_SIG OUT_SIG sky130_fd_pr__pfet_01v8 W=100 L=0.2 nf=8 ad=14.5 as=18.13 pd=102.3 ps=127.9 ; 20 um2 for matching
XMFR VSS IN_RAMP OUT_RAMP OUT_RAMP sky130_fd_pr__pfet_01v8 W=100 L=0.2 nf=8 ad=14.5 as=18.13 pd=102.3 ps=127.9 ; same as XMFS

* power-down switches
XMSS IB_SIG PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; source gates to VDDA
XMSR IB_RAMP PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMDS OUT_SIG PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; keeps the outputs from floating
XMDR OUT_RAMP PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends
