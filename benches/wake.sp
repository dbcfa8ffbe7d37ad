wake: a sleep after an acquisition, data 20 ns after the wake, a glitch on enable, light before a second wake
.include spice/dilvex.spice
.include benches/fixture.spice
.include build/stim/wake.inc

* delay from enable rising to the first bit of the first wake's data, set by the wake search
.param wake_delay=20n

vsup vdd 0 {vdd}
vpd vpd 0 1.8
xiref vdd iref iref_source
* code -6 steers one binary and one thermometer segment through the decoder
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code=-6
renable enable_drive enable 1k
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 enable dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sinks as the drop across their degeneration; at code -6 unit xmu0 is on the dump and xmu1a is steered
save outp outn enable xdut.wake xdut.link xdut.xcore.xsig_src xdut.xcore.xsig_sbot xdut.xcore.xrep_src xdut.xcore.xrep_sbot
save @m.xdut.xdac.xmu0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xmu1a.msky130_fd_pr__nfet_01v8[id]
* 100 ps steps keep the eye within 0.01% of a 10 ps run
tran 10p 2.6u 0 100p

let diff = v(outp)-v(outn)
let sink_signal = v(xdut.xcore.xsig_src)-v(xdut.xcore.xsig_sbot)
let sink_replica = v(xdut.xcore.xrep_src)-v(xdut.xcore.xrep_sbot)
let unit_dump = @m.xdut.xdac.xmu0.msky130_fd_pr__nfet_01v8[id]
let unit_steered = @m.xdut.xdac.xmu1a.msky130_fd_pr__nfet_01v8[id]
* the sleep control's edges at the first sleep and wake, at mid-supply
meas tran enable_off when v(enable)=0.9 fall=1
meas tran wake_off when v(xdut.wake)=0.9 fall=1
meas tran link_off when v(xdut.link)=0.9 fall=1
meas tran enable_on when v(enable)=0.9 rise=1
meas tran wake_on when v(xdut.wake)=0.9 rise=1
meas tran link_on when v(xdut.link)=0.9 rise=1
let wake_off_ns = (wake_off - enable_off)*1e9
let link_off_ns = (link_off - enable_off)*1e9
let wake_on_ns = (wake_on - enable_on)*1e9
let link_on_ns = (link_on - enable_on)*1e9
echo "wake_off_ns = $&wake_off_ns"
echo "link_off_ns = $&link_off_ns"
echo "wake_on_ns = $&wake_on_ns"
echo "link_on_ns = $&link_on_ns"
wrdata wake.txt diff v(enable) sink_signal sink_replica unit_dump unit_steered
.endc
.end
