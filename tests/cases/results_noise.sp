results table test: noise deck without the ramp
xbias vdda 0 pd ib_sig ib_ramp ib_cmp ib_ref lw_bias
xfsig vdda 0 pd ib_sig vhold vf_sig lw_follower
xcomp vdda 0 pd ib_cmp vf_ramp vf_sig cmp lw_comp
.end
