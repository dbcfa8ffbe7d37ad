eye: PRBS7 at 400 Mb/s through the macro, 0 to 10 uA
.include spice/dilvex.spice
.include benches/fixture.spice
.include build/stim/eye.inc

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
* 100 ps steps keep the opening within 0.01% of a 20 ps run
tran 5p 980n 0 100p
wrdata eye.txt v(outp)-v(outn)
.endc
.end
