lulwilk input noise estimate

* The figure is an estimate from .noise, because ngspice has no periodic noise
* analysis. Every part is referred to the channel input (VSIG).

* supplies, awake
VDD VDDA 0 {vdd}
VPD PD 0 0

* bias; its slope output feeds the hold stage's followers, a load only
XBIAS VDDA 0 PD IBS IBR IBC IBH lw_bias

* hold: signal gate on, 5 kOhm source, follower load
VSH SRCH 0 dc 0.5 ac 1
RSH SRCH SIGH 5k
VZH SRCZ 0 0.25
RZH SRCZ ZEROH 5k
VRH SRCR 0 0.70
RRH SRCR REFH 5k
VSEL SEL 0 {vdd}
XSH VDDA 0 SIGH ZEROH REFH SEL 0 0 HOLDH lw_sample
VRH2 SRCRH 0 0.5
RRH2 SRCRH RAMPH 1k
XFH VDDA 0 PD IBH IBH HOLDH RAMPH FH FRH lw_follower_pair

* readout: both followers at one level, comparator at its trip point
VINS INS 0 dc 0.5 ac 1
VINR INR 0 dc 0.5
XF VDDA 0 PD IBS IBR INS INR FS FR lw_follower_pair
XC VDDA 0 PD IBC FR FS CMP lw_comp
XCB CMP 0 0 VDDA VDDA CMPB sky130_fd_sc_hd__buf_2

.options klu=0
.control
option sparse

* readout chain at the preamp output, 1 Hz to 10 GHz
* The preamp poles bound the band here, as they do for the decision, so the
* followers' noise is counted only where the comparator sees it. The band starts
* at 1 Hz because ZERO is held from the calibration, so flicker noise far below
* 1 kHz is not subtracted and lands in every result.
noise v(xc.o2p,xc.o2n) VINS dec 20 1 10g 1
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let gain = noise1.gain
let readout_mv = 1000*onoise_total/gain
set readout = "$&readout_mv"
set gain = "$&gain"

* held level, 1 Hz to 100 GHz
* The whole tracking band is sampled onto C_H, which gives kT/C.
noise v(HOLDH) VSH dec 20 1 100g 1
let noise_hold_mv = 1000*onoise_total
let noise_mv = sqrt(noise_hold_mv^2 + $readout^2)

echo "readout gain $gain"
echo "estimate from .noise, integrated from 1 Hz"
echo "noise_hold_mv = $&noise_hold_mv"
echo "noise_readout_mv = $readout"
echo "noise_mv = $&noise_mv"
.endc
.end
