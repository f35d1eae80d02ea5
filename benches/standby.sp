lulwilk standby current
* The channel asleep: PD high, switches open, ramp held in reset, mid-scale trim.
* Taken from a transient, because a failed operating point would fall back to one silently.

.include "$ROOT/cells/lw_channel.spice"

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* bench levels through their source resistance
VSIGS vsig_s 0 0.5
RSIG vsig_s vsig 5k
VZEROS vzero_s 0 0.25
RZERO vzero_s vzero 1k
VREFS vref_s 0 0.70
RREF vref_s vref 1k
VRSTS vrst_s 0 0.23
RRST vrst_s vrst 200

* controls as the controller leaves them in sleep
VPD pd 0 {vdd}
VS_SIG s_sig 0 0
VS_ZERO s_zero 0 0
VS_REF s_ref 0 0
VRAMP_RST ramp_rst 0 {vdd}
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
VT6 t6 0 {vdd}

XCH vdda vddd 0 vsig vzero vref vrst pd s_sig s_zero s_ref ramp_rst t0 t1 t2 t3 t4 t5 t6 cmp lw_channel
* estimated controller input load
CCMP cmp 0 5f

.control
save i(VDDA)
tran 10n 4u 0 10n
meas tran idd avg i(VDDA) from=2u to=4u
let standby = -idd * 1e6
echo "standby_ua = $&standby"
.endc
.end
