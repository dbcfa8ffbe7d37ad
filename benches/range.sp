range: trim range and output step of the macro, codes on its pins through the decoder netlist
.include spice/dilvex.spice
.include benches/fixture.spice
.param trim_code=0
.option reltol=1e-5 vntol=1e-7

vsup vdd 0 {vdd}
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
* every code from -16 to 15, offset at index code + 16; reset keeps the deck's temperature
let codes = vector(32) - 16
let offsets = vector(32) * 0
let index = 0
while index < 32
  let code = codes[index]
  alterparam trim_code = $&code
  reset
  op
  let const.offsets[index] = (v(outp) - v(outn)) * 1000
  destroy $curplot
  let index = index + 1
end
setplot new
let trim_code = const.codes
let offset_mv = const.offsets
setscale trim_code offset_mv
wrdata range.txt offset_mv

let range_pos_mv = abs(offsets[31] - offsets[16])
let range_neg_mv = abs(offsets[16] - offsets[1])
let step_mv = abs(offsets[17] - offsets[15]) / 2
let step_max_mv = max(step_mv, max(range_pos_mv, range_neg_mv) / 15)
* the two halves must move the output the opposite ways
let wrong_sign = ((offsets[31] - offsets[16]) * (offsets[1] - offsets[16])) ge 0
if wrong_sign > 0
  echo "range: codes 15 and -15 move the output the same way"
  let range_pos_mv = 0
  let range_neg_mv = 0
end
let zero_mv = offsets[16]
echo "offset_zero_mv = $&zero_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "step_mv = $&step_mv"
echo "step_max_mv = $&step_max_mv"
.endc
.end
