lulwilk wake from power-down

* schematic blocks, for the drawn ramp's own configuration
.include ../cells/lw_bias.spice
.include ../cells/lw_slope.spice
.include ../cells/lw_follower_pair.spice
.include ../cells/lw_comp.spice

* supplies
vdda vdda 0 {vdd}

* PD falls at 1 us with a 100 ps edge through the buffer's output resistance
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rpd pd_src pd 1k

* channel reference and reset level, each through its source resistance
vref vref_src 0 0.7
rref vref_src vref 1k
vrst vrst_src 0 0.23
rrst vrst_src vrst 1k

* Ramp held in reset at mid code. Its current is read in the VRST source, which takes
* all of it while RST is high.
vrst_ctl rst_src 0 {vdd}
rrst_ctl rst_src rst 1k
vtrim_high trim_high 0 {vdd}
rtrim6 trim_high t6 1k
rtrim_low t0 0 1k
rtrim1 t1 0 1k
rtrim2 t2 0 1k
rtrim3 t3 0 1k
rtrim4 t4 0 1k
rtrim5 t5 0 1k

* chain under test
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
vsense_ref ib_ref ib_ref_slope 0
xslope vdda 0 pd ib_ref_slope vref iref lw_slope
xramp vdda 0 pd iref t0 t1 t2 t3 t4 t5 t6 rst vrst ramp lw_ramp

* clients, each on a meter in its own supply, so that the row reads their working currents
vsense_follow vdda vdda_follow 0
xfollow vdda_follow 0 pd ib_sig ib_ramp vin ramp vf_sig vf_ramp lw_follower_pair
vsense_cmp vdda vdda_cmp 0
xcomp vdda_cmp 0 pd ib_cmp vf_ramp vf_sig cmp lw_comp
xcmp_load cmp 0 0 vdda vdda cmp_out sky130_fd_sc_hd__buf_2

* held level for the signal follower
vin vin_src 0 0.5
rin vin_src vin 5k

* Gear integration, because the trapezoidal rule rings on source currents at breakpoints
.options method=gear
.save i(vsense_follow) i(vsense_cmp) i(vsense_ref) i(vrst)

.control
tran 1n 6u 0 5n

* settle of each current to 1 % of its value at the end, from the PD edge
let worst = 0
let dead = 0
foreach probe vsense_follow vsense_cmp vsense_ref vrst
  let current = abs(i($probe))
  let final = current[length(current)-1]
  let t = vecmax(time * (abs(current - final) gt 0.01*final)) - 1u
  let worst = max(worst, t)
  let dead = dead + (final lt 0.2u)
end

* a chain that never woke reads as never settled
if dead > 0
  let worst = 1e-3
end
let wake = max(worst, 0) * 1e6
echo "wake_us = $&wake"
.endc
.end
