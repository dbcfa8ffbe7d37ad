power: supply power of the macro, idle, from a supply ramp
.include spice/dilvex.spice
.include benches/fixture.spice

vsup vdd 0 pwl(0 0 100n {vdd})
vpd vpd 0 1.8
xiref vdd iref iref_source
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code=0
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 vdd dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
iph vpd pd dc 0
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
save vsup#branch vdd
tran 2n 6u 0 10n
meas tran supply_a avg vsup#branch from=5u to=6u
meas tran supply_v avg v(vdd) from=5u to=6u
let power_mw = -supply_a*supply_v*1000
let supply_ma = -supply_a*1000
echo "power_mw = $&power_mw"
echo "supply_ma = $&supply_ma"
.endc
.end
