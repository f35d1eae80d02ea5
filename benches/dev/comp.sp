lw_comp delay on the ramp

* supplies
VDDA VDDA 0 {vdd}
VDDP VDDP 0 {vdd}
VDDD VDDD 0 {vdd}
VPD PD 0 0
VOFF OFF 0 {vdd}

* ramp at 0.13 V/us from 30 mV below INN, 20 kOhm like a follower output
.param slope=0.13e6
.param t0=100n
.param t1=600n
VN1 SN1 0 0.70
RN1 SN1 INN1 20k
VP1 SP1 0 PWL(0 0.67 {t0} 0.67 {t1} {0.67 + slope*(t1 - t0)})
RP1 SP1 INP1 20k
VN2 SN2 0 1.10
RN2 SN2 INN2 20k
VP2 SP2 0 PWL(0 1.07 {t0} 1.07 {t1} {1.07 + slope*(t1 - t0)})
RP2 SP2 INP2 20k
VN3 SN3 0 1.55
RN3 SN3 INN3 20k
VP3 SP3 0 PWL(0 1.52 {t0} 1.52 {t1} {1.52 + slope*(t1 - t0)})
RP3 SP3 INP3 20k

* one comparator at 1.1 V starting 0.4 V below, as after a full-scale sample
.param t2=3.5u
VP4 SP4 0 PWL(0 0.70 {t0} 0.70 {t2} {0.70 + slope*(t2 - t0)})
RP4 SP4 INP4 20k

* stand-in for lw_bias, replaced in the channel benches
IB1 IB1 0 10u
IB2 IB2 0 10u
IB3 IB3 0 10u
IB4 IB4 0 10u

* comparators, each loaded by one buffer
XC1 VDDA 0 PD IB1 INP1 INN1 OUT1 lw_comp
XC2 VDDA 0 PD IB2 INP2 INN2 OUT2 lw_comp
XC3 VDDA 0 PD IB3 INP3 INN3 OUT3 lw_comp
XC4 VDDA 0 PD IB4 INP4 INN2 OUT4 lw_comp
XB1 OUT1 0 0 VDDD VDDD BUF1 sky130_fd_sc_hd__buf_2
XB2 OUT2 0 0 VDDD VDDD BUF2 sky130_fd_sc_hd__buf_2
XB3 OUT3 0 0 VDDD VDDD BUF3 sky130_fd_sc_hd__buf_2
XB4 OUT4 0 0 VDDD VDDD BUF4 sky130_fd_sc_hd__buf_2

* one comparator asleep with a full-scale input
XCP VDDP 0 OFF IBP INN3 INN1 OUTP lw_comp
XBP OUTP 0 0 VDDD VDDD BUFP sky130_fd_sc_hd__buf_2

.control
save v(INP1) v(INN1) v(OUT1) v(INP2) v(INN2) v(OUT2) v(INP3) v(INN3) v(OUT3) v(INP4) v(OUT4) v(OUTP) v(VDDA) i(VDDA) i(VDDP)
tran 0.1n 3.5u 0 0.5n

* delay from the crossing at the pins to OUT at half the supply
meas tran cross1 when v(INP1)=v(INN1) rise=1
meas tran cross2 when v(INP2)=v(INN2) rise=1
meas tran cross3 when v(INP3)=v(INN3) rise=1
meas tran cross4 when v(INP4)=v(INN2) rise=1
meas tran fire1 when v(OUT1)=v(VDDA)/2 rise=1
meas tran fire2 when v(OUT2)=v(VDDA)/2 rise=1
meas tran fire3 when v(OUT3)=v(VDDA)/2 rise=1
meas tran fire4 when v(OUT4)=v(VDDA)/2 rise=1
let delay_070_ns = 1e9*(fire1 - cross1)
let delay_110_ns = 1e9*(fire2 - cross2)
let delay_155_ns = 1e9*(fire3 - cross3)
let delay_far_ns = 1e9*(fire4 - cross4)
let delay_change_ns = max(delay_070_ns, max(delay_110_ns, delay_155_ns)) - min(delay_070_ns, min(delay_110_ns, delay_155_ns))
echo "delay_070_ns = $&delay_070_ns"
echo "delay_110_ns = $&delay_110_ns"
echo "delay_155_ns = $&delay_155_ns"
echo "delay_change_ns = $&delay_change_ns"
echo "delay_far_ns = $&delay_far_ns"

* supply before the crossings, and asleep
meas tran awake_current avg i(VDDA) from=200n to=300n
meas tran asleep_current avg i(VDDP) from=1u to=3u
meas tran asleep_out max v(OUTP) from=1u to=3u
let supply_ua = -1e6*awake_current/4
let standby_pd_na = -1e9*asleep_current
let out_pd_mv = 1000*asleep_out
echo "supply_ua = $&supply_ua"
echo "standby_pd_na = $&standby_pd_na"
echo "out_pd_mv = $&out_pd_mv"
.endc
.end
