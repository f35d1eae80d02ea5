lw_follower transfer and headroom

* supplies
VDDF VDDF 0 {vdd}
VDDC VDDC 0 {vdd}
VDDP VDDP 0 {vdd}
VDDD VDDD 0 {vdd}
VPD PD 0 0
VOFF OFF 0 {vdd}

* stand-in for lw_bias, replaced in the channel benches
IBS IBS 0 5u
IBR IBR 0 5u
IBC IBC 0 10u

* signal and replica followers at one input, loaded by the comparator
VIN IN 0 0.5
XFS VDDF 0 PD IBS IN FS lw_follower
XFR VDDF 0 PD IBR IN FR lw_follower
XC VDDC 0 PD IBC FR FS CMP lw_comp
XB CMP 0 0 VDDD VDDD CMPB sky130_fd_sc_hd__buf_2

* one follower waking at 100 ns with its stand-in bias, comparator load
VWAKE WAKEPD 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
IBW IBW 0 PWL(0 0 100n 0 100.1n 5u)
IBWC IBWC 0 PWL(0 0 100n 0 100.1n 10u)
VINW INW 0 0.74
XFW VDDF 0 WAKEPD IBW INW FW lw_follower
XCW VDDC 0 WAKEPD IBWC FW FW CMPW lw_comp

* one follower asleep, IB open as lw_bias leaves it in PD
VINP INPD 0 0.5
XFP VDDP 0 OFF IBP INPD FP lw_follower

.control
save v(FS) v(FR) v(FW) v(VDDF) i(VDDF) i(VDDP)

* transfer from 0.23 to 0.80 V
dc VIN 0.23 0.80 0.005
meas dc sig_lo find v(FS) at=0.23
meas dc sig_mid find v(FS) at=0.50
meas dc sig_hi find v(FS) at=0.80
meas dc ramp_lo find v(FR) at=0.23
meas dc ramp_hi find v(FR) at=0.80
meas dc supply find v(VDDF) at=0.80
let shift_023_mv = 1000*(sig_lo - 0.23)
let shift_050_mv = 1000*(sig_mid - 0.50)
let shift_080_mv = 1000*(sig_hi - 0.80)
let ramp_023_mv = 1000*(ramp_lo - 0.23)
let ramp_080_mv = 1000*(ramp_hi - 0.80)
let headroom_080_mv = 1000*(supply - sig_hi)
echo "shift_023_mv = $&shift_023_mv"
echo "shift_050_mv = $&shift_050_mv"
echo "shift_080_mv = $&shift_080_mv"
echo "ramp_023_mv = $&ramp_023_mv"
echo "ramp_080_mv = $&ramp_080_mv"
echo "headroom_080_mv = $&headroom_080_mv"

* source saturation at the top of the span
alter VIN dc = 0.80
op
let vds = 1000*@m.xfs.xmc.msky130_fd_pr__pfet_01v8[vds]
let vdsat = 1000*@m.xfs.xmc.msky130_fd_pr__pfet_01v8[vdsat]
let sat_margin_mv = abs(vds) - abs(vdsat)
let source_ua = 1e6*abs(@m.xfs.xmc.msky130_fd_pr__pfet_01v8[id])
let supply_ua = -1e6*i(VDDF)/2
echo "vdsat_080_mv = $&vdsat"
echo "sat_margin_mv = $&sat_margin_mv"
echo "source_ua = $&source_ua"
echo "supply_ua = $&supply_ua"

* standby from a transient, and wake to 0.5 mV
tran 1n 3u
meas tran pd_current avg i(VDDP) from=1u to=2u
let standby = -1e9*pd_current
echo "standby_pd_na = $&standby"
meas tran woken find v(FW) at=2.95u
let band_lo = woken - 0.0005
meas tran wake_end when v(FW)=band_lo cross=last
let wake_us = 1e6*(wake_end - 100n)
echo "wake_us = $&wake_us"
.endc
.end
