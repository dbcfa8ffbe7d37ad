refloop: loop gain of the trim reference by Tian's probe
.include benches/fixture.spice

* the reference as in the macro, with its loop opened between loop_out and loop_in,
* and the DAC on vbdac with every segment on its dump
vsup vdd 0 {vdd}
xreference vdd 0 vbdac loop_out loop_in trim_reference
xdac vdd 0 vbdac 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd 0 trim_dac

* probe: voltage in series, current into its positive side
vprobe loop_out loop_in dc 0 ac 1
iprobe 0 loop_out dc 0 ac 0

.control
set num_threads=1
save loop_out loop_in vprobe#branch
ac dec 40 1e2 1e10
let va = v(loop_out)
let ia = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e2 1e10
let loop = -1/(1-1/(2*(ac1.ia*v(loop_out) - ac1.va*i(vprobe)) + ac1.va + i(vprobe)))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_deg find loop_deg when loop_mag=1 fall=1
let dc_gain_db = db(loop_mag[0])
let phase_margin_deg = 180 + unity_deg
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_mhz = $&unity_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
