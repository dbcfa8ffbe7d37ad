supply_paths: supply ripple on the input nodes at 300 MHz, and the output over 1 to 300 MHz at codes 0, +15 and -15, nominal
.include spice/dilvex.spice
.include benches/fixture.spice
.param trim_code=0

vsup vdd 0 dc {vdd} ac 1
vpd vpd 0 1.8
xiref vdd iref iref_source
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code={trim_code}
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 vdd dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
iph vpd pd dc 0
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1

* nodes at 300 MHz, code 0
ac lin 1 300e6 300e6
let pad_in_mv_per_v = abs(v(pad_in))*1000
let pad_rep_mv_per_v = abs(v(pad_rep))*1000
let pads_apart_mv_per_v = abs(v(pad_in)-v(pad_rep))*1000
let a_mv_per_v = abs(v(xdut.xcore.a))*1000
let b_mv_per_v = abs(v(xdut.xcore.b))*1000
let ab_apart_mv_per_v = abs(v(xdut.xcore.a)-v(xdut.xcore.b))*1000
let vload_mv_per_v = abs(v(xdut.xcore.vload))*1000
let vbcg_mv_per_v = abs(v(xdut.vbcg))*1000
let vbsink_mv_per_v = abs(v(xdut.vbsink))*1000
echo "pad_in_mv_per_v = $&pad_in_mv_per_v"
echo "pad_rep_mv_per_v = $&pad_rep_mv_per_v"
echo "pads_apart_mv_per_v = $&pads_apart_mv_per_v"
echo "a_mv_per_v = $&a_mv_per_v"
echo "b_mv_per_v = $&b_mv_per_v"
echo "ab_apart_mv_per_v = $&ab_apart_mv_per_v"
echo "vload_mv_per_v = $&vload_mv_per_v"
echo "vbcg_mv_per_v = $&vbcg_mv_per_v"
echo "vbsink_mv_per_v = $&vbsink_mv_per_v"

* output, worst over the band, at each code
ac dec 20 1e6 300e6
let out_code0_mv_per_v = vecmax(abs(v(outp)-v(outn)))*1000
echo "out_code0_mv_per_v = $&out_code0_mv_per_v"
alterparam trim_code = 15
reset
ac dec 20 1e6 300e6
let out_plus15_mv_per_v = vecmax(abs(v(outp)-v(outn)))*1000
echo "out_plus15_mv_per_v = $&out_plus15_mv_per_v"
alterparam trim_code = -15
reset
ac dec 20 1e6 300e6
let out_minus15_mv_per_v = vecmax(abs(v(outp)-v(outn)))*1000
echo "out_minus15_mv_per_v = $&out_minus15_mv_per_v"
.endc
.end
