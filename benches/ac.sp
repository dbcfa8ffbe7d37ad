ac: transimpedance and bandwidth of the macro from the photodiode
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
save outp outn
ac dec 40 1e6 3e9
let tz = abs(v(outp)-v(outn))
meas ac tz10 find tz at=10e6
let tzlim = tz10/sqrt(2)
meas ac bw when tz=tzlim fall=1
let tz_dbohm = db(tz10)
let bw_mhz = bw/1e6
echo "tz_dbohm = $&tz_dbohm"
echo "bw_mhz = $&bw_mhz"
wrdata ac.txt tz
.endc
.end
