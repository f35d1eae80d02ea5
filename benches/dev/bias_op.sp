lw_bias output currents

* supplies, bias apart from its loads
vdda vdda 0 {vdd}
vdda_load vdda_load 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias

* client input diodes
vsense_sig vdda_load load_sig 0
xload_sig ib_sig ib_sig load_sig load_sig sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vsense_ramp vdda_load load_ramp 0
xload_ramp ib_ramp ib_ramp load_ramp load_ramp sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vsense_cmp vdda_load load_cmp 0
xload_cmp ib_cmp ib_cmp load_cmp load_cmp sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
vsense_ref vdda_load load_ref 0
xload_ref ib_ref ib_ref load_ref load_ref sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.options method=gear
.control
* settle from power-down, then read each current
tran 2n 3u 0 10n
let last = length(time) - 1
foreach probe vsense_sig vsense_ramp vsense_cmp vsense_ref
  let current = i($probe)[last] * 1e6
  echo "$probe = $&current"
end
let core = -i(vdda)[last] * 1e6
echo "core_ua = $&core"
let armed = v(xbias.arm)[last]
echo "arm = $&armed"
.endc
.end
