burst: an acquisition, then wakes at 10% duty with 32 bits each from 20 ns after the wake
.include spice/dilvex.spice
.include benches/fixture.spice
.include build/stim/burst.inc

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
save outp outn enable
* 100 ps steps keep the eye within 0.01% of a 10 ps run
tran 10p 4.22u 0 100p
wrdata burst.txt v(outp)-v(outn) v(enable)
.endc
.end
