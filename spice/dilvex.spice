* dilvex: transimpedance front end macro

.include frontend_core.spice

.subckt dilvex vdd vss pad_in pad_rep vpd outp outn iref trim[4] trim[3] trim[2] trim[1] trim[0] enable
xcore vdd vss pad_in pad_rep vpd gp gn vbcg vbsink vbtail vcmref vclamp wake link link_b frontend_core
xbufp vdd vss gp outp vbsf wake sf_buffer
xbufn vdd vss gn outn vbsf wake sf_buffer
xbias vdd vss iref vbcg vbsink vbtail vbsf vcmref vclamp wake wake_b link link_b bias_gen
* the reference loop is closed here; the refloop bench opens it between loop_out and loop_in
xref vdd vss vbdac refloop refloop trim_reference
xdac vdd vss vbdac en_p[4] en_p[3] en_p[2] en_p[1] en_p[0] en_n[4] en_n[3] en_n[2] en_n[1] en_n[0] gp gn wake link link_b trim_dac
xdec vdd vss trim[4] trim[3] trim[2] trim[1] trim[0] en_p[4] en_p[3] en_p[2] en_p[1] en_p[0]
+ en_n[4] en_n[3] en_n[2] en_n[1] en_n[0] trim_decoder
* enable to the branch switches (wake) and to the line holds (link)
xsleep vdd vss enable wake wake_b link link_b sleep_control
.ends dilvex
