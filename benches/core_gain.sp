core_gain: differential gain of the drawn core from a current into pad_in, loaded by the followers
.include spice/frontend_core.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
vpd vpd 0 1.8
xiref vdd iref iref_source
xbias vdd 0 iref vbcg vbsink vbtail vbsf vcmref bias_gen
xcore vdd 0 pad_in pad_rep vpd gp gn vbcg vbsink vbtail vcmref frontend_core
xbufp vdd 0 gp outp vbsf sf_buffer
xbufn vdd 0 gn outn vbsf sf_buffer
cloadp outp 0 150f
cloadn outn 0 150f
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
iin 0 pad_in dc 0 ac 1

.control
set num_threads=1
save gp gn
ac lin 1 10e6 10e6
let zcore = abs(v(gp)-v(gn))
let core_gain_dbohm = db(zcore)
echo "core_gain_dbohm = $&core_gain_dbohm"
.endc
.end
