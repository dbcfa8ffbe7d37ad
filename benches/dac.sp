trim dac sweep through the decoder netlist
.include benches/fixture.spice

vdd vdd 0 dc {vdd} ac 1

* trim code pins, set by the sweep below
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdecoder vdd 0 trim4 trim3 trim2 trim1 trim0
+ en_p4 en_p3 en_p2 en_p1 en_p0 en_n4 en_n3 en_n2 en_n1 en_n0 trim_decoder

* the dac supply pin carries the dump current alone
vsense_dump vdd vdd_dac 0
xdac vdd_dac 0 vbdac en_p4 en_p3 en_p2 en_p1 en_p0 en_n4 en_n3 en_n2 en_n1 en_n0 dac_p dac_n vdd_dac vdd_dac 0 trim_dac

* the unit reference with its loop closed, as in the macro
xref vdd 0 vbdac refloop refloop trim_reference

* planned unit: a copy of one diode unit, gate and drain at vbdac
ecopy vbdaccopy 0 vbdac 0 1
xmeter meter vbdaccopy 0 0 sky130_fd_pr__nfet_01v8 L=4.5 W=1.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vmeter vbdaccopy meter 0

* gain stage outputs: load from vdd and the pair current, about vdd - 0.2 V
rload_p vdd out_p 1.2k
rload_n vdd out_n 1.2k
ipair_p out_p 0 150u
ipair_n out_n 0 150u
vsense_p out_p dac_p 0
vsense_n out_n dac_n 0

* second copy on a bench diode of two units fed an ideal current, for the dac's own supply rejection
xdac_own vdd 0 vbdac_own en_p4 en_p3 en_p2 en_p1 en_p0 en_n4 en_n3 en_n2 en_n1 en_n0 own_dac_p own_dac_n vdd vdd 0 trim_dac
iref_own vdd vbdac_own 8.5u
xdiode_own0 vbdac_own vbdac_own 0 0 sky130_fd_pr__nfet_01v8 L=4.5 W=1.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xdiode_own1 vbdac_own vbdac_own 0 0 sky130_fd_pr__nfet_01v8 L=4.5 W=1.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
rload_own_p vdd own_p 1.2k
rload_own_n vdd own_n 1.2k
ipair_own_p own_p 0 150u
ipair_own_n own_n 0 150u
vsense_own_p own_p own_dac_p 0
vsense_own_n own_n own_dac_n 0

.save i(vsense_p) i(vsense_n) i(vsense_dump) i(vsense_own_p) i(vsense_own_n) i(vmeter)

.control
set num_threads=1
let supply = @vdd[dc]
* planned unit: the reference's diode current a unit, which follows 1/R_D
let unit_design = 0
op
let const.unit_design = i(vmeter)
destroy $curplot
let differential = vector(32) * 0
let total = vector(32) * 0

* codes -16 to 15 at index 0 to 31
let index = 0
while index < 32
  let code = index - 16
  let word = code + 32 * (code lt 0)
  alter vtrim0 dc = supply * (floor(word / 1) - 2 * floor(word / 2))
  alter vtrim1 dc = supply * (floor(word / 2) - 2 * floor(word / 4))
  alter vtrim2 dc = supply * (floor(word / 4) - 2 * floor(word / 8))
  alter vtrim3 dc = supply * (floor(word / 8) - 2 * floor(word / 16))
  alter vtrim4 dc = supply * (floor(word / 16) - 2 * floor(word / 32))
  op
  let const.differential[index] = i(vsense_p) - i(vsense_n)
  let const.total[index] = i(vsense_p) + i(vsense_n) + i(vsense_dump)
  destroy $curplot
  let index = index + 1
end

* lsb from the two half ranges, and the full scale in design units
let lsb = (differential[31] - differential[1]) / 30
let full_scale = (differential[31] - differential[1]) / unit_design
let zero_code = differential[16]

* steps: one lsb a code, and -16 equal to -15
let bad_steps = 0
let worst_step = 0
let index = 0
while index < 31
  let step = differential[index + 1] - differential[index]
  let planned = lsb * (index gt 0)
  let step_error = abs(step - planned) / abs(lsb)
  let worst_step = worst_step + (step_error - worst_step) * (step_error gt worst_step)
  let wrong_sign = (index gt 0) * (step le 0)
  let bad_steps = bad_steps + (((step_error gt 0.3) + wrong_sign) gt 0)
  let index = index + 1
end

* operating point sanity: the units' sum must not move with the code
let total_mean = mean(total)
let total_spread = (vecmax(total) - vecmin(total)) / total_mean
let sanity_failures = (total_mean lt 0.5 * 15 * unit_design) + (total_spread gt 0.02) + (lsb le 0)

let lsb_ua = lsb * 1e6
let zero_ua = zero_code * 1e6
let total_ua = total_mean * 1e6
echo "dac_lsb_ua = $&lsb_ua"
echo "dac_bad_steps = $&bad_steps"
echo "dac_full_scale_lsb = $&full_scale"
echo "dac_worst_step_lsb = $&worst_step"
echo "dac_zero_code_ua = $&zero_ua"
echo "dac_total_ua = $&total_ua"
echo "dac_sanity_failures = $&sanity_failures"

* supply to differential current at -15, 0 and +15, with the reference and on the bench diode
let psrr = vector(3) * 0
let psrr_own = vector(3) * 0
let psrr_reference = vector(3) * 0
let codes = vector(3) * 15 - 15
let points = vector(3) * 0
let index = 0
while index < 3
  let word = codes[index] + 32 * (codes[index] lt 0)
  alter vtrim0 dc = supply * (floor(word / 1) - 2 * floor(word / 2))
  alter vtrim1 dc = supply * (floor(word / 2) - 2 * floor(word / 4))
  alter vtrim2 dc = supply * (floor(word / 4) - 2 * floor(word / 8))
  alter vtrim3 dc = supply * (floor(word / 8) - 2 * floor(word / 16))
  alter vtrim4 dc = supply * (floor(word / 16) - 2 * floor(word / 32))
  ac dec 20 1meg 300meg
  let const.psrr[index] = vecmax(mag(i(vsense_p) - i(vsense_n)))
  let const.psrr_own[index] = vecmax(mag(i(vsense_own_p) - i(vsense_own_n)))
  let const.psrr_reference[index] = vecmax(mag(i(vsense_p) - i(vsense_n) - i(vsense_own_p) + i(vsense_own_n)))
  let const.points[index] = length(frequency)
  destroy $curplot
  let index = index + 1
end

let psrr_negative = psrr[0] * 1e6
let psrr_zero = psrr[1] * 1e6
let psrr_positive = psrr[2] * 1e6
let psrr_worst = vecmax(psrr) * 1e6
let psrr_own_worst = vecmax(psrr_own) * 1e6
* the reference's share at full code, as a fraction of the full-scale current per volt
let reference_pct = 100 * max(psrr_reference[0], psrr_reference[2]) / (15 * unit_design)
let unit_ua = unit_design * 1e6
let short_sweeps = (points[0] lt 40) + (points[1] lt 40) + (points[2] lt 40)
echo "dac_psrr_minus15_ua_per_v = $&psrr_negative"
echo "dac_psrr_zero_ua_per_v = $&psrr_zero"
echo "dac_psrr_plus15_ua_per_v = $&psrr_positive"
echo "dac_psrr_ua_per_v = $&psrr_worst"
echo "dac_own_psrr_ua_per_v = $&psrr_own_worst"
echo "dac_reference_pct_per_v = $&reference_pct"
echo "dac_unit_design_ua = $&unit_ua"
echo "dac_short_sweeps = $&short_sweeps"
.endc

.end
