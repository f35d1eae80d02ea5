lw_comp delay change over the input common mode

* bias blocks as schematics
.include ../cells/lw_bias.spice

* supplies, the comparators on their own meter
vdda vdda 0 {vdd}
vcmp vcmp 0 {vdd}
vddd vddd 0 {vdd}

* PD falls at 50 ns with a 100 ps edge through the buffer's output resistance
vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rpd pd_src pd 1k

* INP ramps at the followed slope from 0.1 V below INN and reaches it at 1 us, long
* after the bias and the comparator have settled. Both inputs see 20 kOhm, as from a
* follower output. Each comparator has its own lw_bias and one buffer as its load.
.param slope = 0.125e6
.param start = 0.2u
.param below = 0.1
.param stop = 1.2u
.csparam half = {vdd/2}

* common mode 0.700 V
vn0700 sn0700 0 0.7000
rn0700 sn0700 inn0700 20k
vp0700 sp0700 0 pwl(0 {0.7000 - below} {start} {0.7000 - below} {stop} {0.7000 - below + slope*(stop - start)})
rp0700 sp0700 inp0700 20k
xbias0700 vdda 0 pd vdda vdda ib0700 vdda lw_bias
xcomp0700 vcmp 0 pd ib0700 inp0700 inn0700 out0700 lw_comp
xload0700 out0700 0 0 vddd vddd buf0700 sky130_fd_sc_hd__buf_2

* common mode 0.806 V
vn0806 sn0806 0 0.8062
rn0806 sn0806 inn0806 20k
vp0806 sp0806 0 pwl(0 {0.8062 - below} {start} {0.8062 - below} {stop} {0.8062 - below + slope*(stop - start)})
rp0806 sp0806 inp0806 20k
xbias0806 vdda 0 pd vdda vdda ib0806 vdda lw_bias
xcomp0806 vcmp 0 pd ib0806 inp0806 inn0806 out0806 lw_comp
xload0806 out0806 0 0 vddd vddd buf0806 sky130_fd_sc_hd__buf_2

* common mode 0.912 V
vn0912 sn0912 0 0.9125
rn0912 sn0912 inn0912 20k
vp0912 sp0912 0 pwl(0 {0.9125 - below} {start} {0.9125 - below} {stop} {0.9125 - below + slope*(stop - start)})
rp0912 sp0912 inp0912 20k
xbias0912 vdda 0 pd vdda vdda ib0912 vdda lw_bias
xcomp0912 vcmp 0 pd ib0912 inp0912 inn0912 out0912 lw_comp
xload0912 out0912 0 0 vddd vddd buf0912 sky130_fd_sc_hd__buf_2

* common mode 1.019 V
vn1019 sn1019 0 1.0187
rn1019 sn1019 inn1019 20k
vp1019 sp1019 0 pwl(0 {1.0187 - below} {start} {1.0187 - below} {stop} {1.0187 - below + slope*(stop - start)})
rp1019 sp1019 inp1019 20k
xbias1019 vdda 0 pd vdda vdda ib1019 vdda lw_bias
xcomp1019 vcmp 0 pd ib1019 inp1019 inn1019 out1019 lw_comp
xload1019 out1019 0 0 vddd vddd buf1019 sky130_fd_sc_hd__buf_2

* common mode 1.125 V
vn1125 sn1125 0 1.1250
rn1125 sn1125 inn1125 20k
vp1125 sp1125 0 pwl(0 {1.1250 - below} {start} {1.1250 - below} {stop} {1.1250 - below + slope*(stop - start)})
rp1125 sp1125 inp1125 20k
xbias1125 vdda 0 pd vdda vdda ib1125 vdda lw_bias
xcomp1125 vcmp 0 pd ib1125 inp1125 inn1125 out1125 lw_comp
xload1125 out1125 0 0 vddd vddd buf1125 sky130_fd_sc_hd__buf_2

* common mode 1.231 V
vn1231 sn1231 0 1.2312
rn1231 sn1231 inn1231 20k
vp1231 sp1231 0 pwl(0 {1.2312 - below} {start} {1.2312 - below} {stop} {1.2312 - below + slope*(stop - start)})
rp1231 sp1231 inp1231 20k
xbias1231 vdda 0 pd vdda vdda ib1231 vdda lw_bias
xcomp1231 vcmp 0 pd ib1231 inp1231 inn1231 out1231 lw_comp
xload1231 out1231 0 0 vddd vddd buf1231 sky130_fd_sc_hd__buf_2

* common mode 1.337 V
vn1338 sn1338 0 1.3375
rn1338 sn1338 inn1338 20k
vp1338 sp1338 0 pwl(0 {1.3375 - below} {start} {1.3375 - below} {stop} {1.3375 - below + slope*(stop - start)})
rp1338 sp1338 inp1338 20k
xbias1338 vdda 0 pd vdda vdda ib1338 vdda lw_bias
xcomp1338 vcmp 0 pd ib1338 inp1338 inn1338 out1338 lw_comp
xload1338 out1338 0 0 vddd vddd buf1338 sky130_fd_sc_hd__buf_2

* common mode 1.444 V
vn1444 sn1444 0 1.4438
rn1444 sn1444 inn1444 20k
vp1444 sp1444 0 pwl(0 {1.4438 - below} {start} {1.4438 - below} {stop} {1.4438 - below + slope*(stop - start)})
rp1444 sp1444 inp1444 20k
xbias1444 vdda 0 pd vdda vdda ib1444 vdda lw_bias
xcomp1444 vcmp 0 pd ib1444 inp1444 inn1444 out1444 lw_comp
xload1444 out1444 0 0 vddd vddd buf1444 sky130_fd_sc_hd__buf_2

* common mode 1.550 V
vn1550 sn1550 0 1.5500
rn1550 sn1550 inn1550 20k
vp1550 sp1550 0 pwl(0 {1.5500 - below} {start} {1.5500 - below} {stop} {1.5500 - below + slope*(stop - start)})
rp1550 sp1550 inp1550 20k
xbias1550 vdda 0 pd vdda vdda ib1550 vdda lw_bias
xcomp1550 vcmp 0 pd ib1550 inp1550 inn1550 out1550 lw_comp
xload1550 out1550 0 0 vddd vddd buf1550 sky130_fd_sc_hd__buf_2

.save v(inp0700) v(inn0700) v(out0700) v(inp0806) v(inn0806) v(out0806) v(inp0912) v(inn0912) v(out0912) v(inp1019) v(inn1019) v(out1019) v(inp1125) v(inn1125) v(out1125) v(inp1231) v(inn1231) v(out1231) v(inp1338) v(inn1338) v(out1338) v(inp1444) v(inn1444) v(out1444) v(inp1550) v(inn1550) v(out1550) i(vcmp)

.control
tran 0.1n 1.1u 0 0.5n

* Take each delay from the crossing at the pins to OUT at half the supply. Every
* level has its own measure names, so one that fails voids the run instead of
* reusing the level before.
let longest = 0
let shortest = 1e3
foreach level 0700 0806 0912 1019 1125 1231 1338 1444 1550
  meas tran cross_{$level} when v(inp$level)=v(inn$level) rise=1
  meas tran fire_{$level} when v(out$level)=$&half rise=1 td=0.5u
  let delay = 1e9*(fire_{$level} - cross_{$level})
  echo "delay_{$level}_ns = $&delay"
  let longest = max(longest, delay)
  let shortest = min(shortest, delay)
end
let delay_change = longest - shortest
echo "delay_change_ns = $&delay_change"
echo "delay_max_ns = $&longest"

* comparator supply while awake, before the crossings
meas tran awake avg i(vcmp) from=0.7u to=0.8u
let supply = -1e6*awake/9
echo "supply_ua = $&supply"
.endc
.end
