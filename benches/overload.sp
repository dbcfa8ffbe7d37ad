overload: 10 uA PRBS7 at 400 Mb/s through the macro, 32 bits at 1 mA, then 64 bits at 10 uA
.include spice/dilvex.spice
.include benches/fixture.spice
.include build/stim/overload.inc

vsup vdd 0 {vdd}
vpd vpd 0 1.8
xiref vdd iref iref_source
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code=0
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 vdd dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
save outp outn
* the output falls steeply in the first bit after the burst; 20 ps steps move its margin by 2%
* 50 ps steps keep the first bit's margin within 1% of a 10 ps run
tran 10p 385n 0 50p
wrdata overload.txt v(outp)-v(outn)
.endc
.end
