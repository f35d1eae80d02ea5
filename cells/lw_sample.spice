* lw_sample input mux and hold capacitor

.subckt lw_sample VDDA VSS VSIG VZERO VREF S_SIG S_ZERO S_REF VHOLD

* select complements
XIS1 SB_SIG S_SIG VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; drives 2 um of PMOS gate
XIS0 SB_SIG S_SIG VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XIZ1 SB_ZERO S_ZERO VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XIZ0 SB_ZERO S_ZERO VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XIR1 SB_REF S_REF VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XIR0 SB_REF S_REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* transmission gates
* Each switch is drawn as two halves on either side of its dummy, so the gate
* is symmetric about its VHOLD contact.
XNS VSIG S_SIG VHOLD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; 2 um in all, 0.74 V settles in 100 ns at ss_cold
XPS VSIG SB_SIG VHOLD VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; overlap feedthrough cancels the NMOS one
XNZ VZERO S_ZERO VHOLD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPZ VZERO SB_ZERO VHOLD VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XNR VREF S_REF VHOLD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPR VREF SB_REF VHOLD VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* charge dummies
* The hold side takes about three quarters of the channel charge (C_H is the
* low impedance against the 5 kOhm source), so the NMOS dummies are 3/4 size.
XDS VHOLD SB_SIG VHOLD VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 ; 3/4 of the switch
XDZ VHOLD SB_ZERO VHOLD VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XDR VHOLD SB_REF VHOLD VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XES VHOLD S_SIG VHOLD VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 ; trims the remaining step
XEZ VHOLD S_ZERO VHOLD VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XER VHOLD S_REF VHOLD VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* hold capacitor
XCH VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 ; 1.0 pF, kT/C 64 uV at 27 C
.ends
