results table test: stability deck on schematic blocks
.include ../../cells/lw_bias.spice
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xslope vdda 0 pd ib_ref vref iref lw_slope
.end
