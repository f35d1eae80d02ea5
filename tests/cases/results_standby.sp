results table test: standby deck on an included channel
.include "$ROOT/tests/cases/results_channel.spice"
xchannel vdda 0 pd results_channel
.end
