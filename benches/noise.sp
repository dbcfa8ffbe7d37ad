noise: input-referred noise of the macro, 1 kHz to 400 MHz
.include spice/dilvex.spice
.include benches/fixture.spice

vsup vdd 0 {vdd}
vpd vpd 0 1.8
xiref vdd iref iref_source
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code=0
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 vdd dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
iph vpd pd dc 0 ac 1
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
ac lin 1 10e6 10e6
let tz = abs(v(outp)-v(outn))
let tz10 = tz
noise v(outp,outn) iph dec 40 1e3 400e6
setplot noise1
let in_density = onoise_spectrum/ac1.tz10
wrdata noise.txt in_density
setplot noise2
let in_rms_na = onoise_total/ac1.tz10*1e9
echo "in_rms_na = $&in_rms_na"
let out_rms_mv = onoise_total*1000
echo "out_rms_mv = $&out_rms_mv"
.endc
.end
