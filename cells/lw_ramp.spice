* lw_ramp

.subckt lw_ramp VDDA VSS PD IREF T0 T1 T2 T3 T4 T5 T6 RST VRST RAMP

* power-down inverter
XMPI pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* reference diode
* Units are 0.42 x 10 um at about 47 nA, nearer moderate inversion than a square
* unit of the same area: 3.8 % current sigma a unit against 4.6 % for 1 x 4 um
* (dev_unit_sigma, 240 units at tt). Every group is one draw with the sigma of
* its N units, so each is written with m = mult = N.
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=210 mult=210 ; takes I_VR, 212 units at code 64 give 1:1

* base, 0.7 of nominal at code 0
XMBASE dbase IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=148 mult=148 ; 148 of 212
XSBASE sum VDDA dbase VSS sky130_fd_pr__nfet_01v8 W=74 L=0.5 ad=21.5 as=21.5 pd=148.6 ps=148.6 nf=1 ; always on, same drop as a bit switch

* trim bits, 2^k units each
XU0 d0 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=1 mult=1
XU1 d1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=2 mult=2
XU2 d2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=4 mult=4
XU3 d3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=8 mult=8
XU4 d4 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=16 mult=16
XU5 d5 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=32 mult=32
XU6 d6 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=64 mult=64

* bit switches
* They switch the unit drains, not the gates, so every unit stays on the gate line
* and the line settles the same way at every code. L=0.5 keeps the leakage of an
* open switch far below an LSB.
XS0 sum T0 d0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XS1 sum T1 d1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XS2 sum T2 d2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XS3 sum T3 d3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XS4 sum T4 d4 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XS5 sum T5 d5 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XS6 sum T6 d6 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1

* array edge dummies
XDUM VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=16 mult=16

* sum diode and 19:1 output
* This mirror sets the slope directly, so its units are long and in strong inversion.
XMS sum sum VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=38 mult=38 ; 38 units
XMO co sum VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=2 mult=2 ; 2 units, 0.52 uA at code 64
XMC RAMP vb co VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 ; cascode, wide so it needs little of the headroom

* cascode bias, wide swing
XMBN vb IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=8 mult=8 ; 8 units, 0.37 uA, leaves the source 0.39 V at ss_cold (dev_ramp_codes)
XMBP vb vb bp VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; weak
XMBS bp PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* ramp capacitor in four plates
* The plates are drawn 21.59 um, so that with the extracted wiring the untrimmed slope
* sits midway between the codes that the slowest and fastest corners need, crossed
* corners included.
XCR1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=21.59 L=21.59
XCR2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=21.59 L=21.59
XCR3 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=21.59 L=21.59
XCR4 RAMP VSS sky130_fd_pr__cap_mim_m3_1 W=21.59 L=21.59

* reset switch, and hold at VRST while asleep
XMR RAMP RST VRST VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; L=0.5 keeps it tight when open
XMRP RAMP PD VRST VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* wake boost into the gate line
XMWS bst PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; long, its leakage is the standby path
XMWF bst kick IREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; sized for about ten times IREF

* The sum line holds 4 pF of long PMOS units and swings 1.4 V at wake, which its own
* 10 uA took 0.5 us (wake, ss_cold), so it is pulled down while the gate line boost runs.
XMWP sum kick sbst VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; about 70 uA
XMWQ sbst pdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; open in standby, where kick is high

* boost stop, trips when 32 units outrun the keeper, a third of the final current
XMSN kick IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 m=32 mult=32 ; 32 units
XMKK kick kickb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; weak keeper
XMKN kick kickb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMIP kickb kick VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMIN kickb kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* power-down clamps, kickb low rearms the boost
XMKR kickb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMD1 IREF PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMD2 sum pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XMD3 vb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

.ends lw_ramp
