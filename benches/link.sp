link: the macro from a supply ramp, trim code on its pins, 64 bits at 400 Mb/s
.include spice/dilvex.spice
.include benches/fixture.spice
.include build/stim/link.inc

vsup vdd 0 pwl(0 0 1u {vdd})
vpd vpd 0 1.8
xiref vdd iref iref_source
* code -6 takes one binary and one thermometer segment through the decoder
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code=-6
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 vdd dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
cloadp outp 0 150f
cloadn outn 0 150f

* design bias current: a second bias_gen held live by a small current into its core,
* read by a meter equal to its vbtail reference; 0.05 uA moves its current by under 1%
xirefdesign vdd irefdesign iref_source
xdesign vdd 0 irefdesign vbcgd vbsinkd vbtaild vbsfd vcmrefd vclampd vdd 0 vdd 0 bias_gen
ikeep vdd xdesign.vbn 0.05u
xmeterdesign meterdesign vbtaild 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmeterdesign vdd meterdesign 0

* the macro's own bias current, read from its vbtail line by a meter equal to the vbtail reference
ecopy vbtailcopy 0 xdut.vbtail 0 1
xmeterdut meterdut vbtailcopy 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmeterdut vdd meterdut 0

.control
set num_threads=1
save outp outn vmeterdesign#branch vmeterdut#branch
* 100 ps steps give the bits and the dc shift of a 50 ps run
tran 20p 3.67u 2.9u 100p
meas tran idesign avg vmeterdesign#branch from=3u to=3.5u
meas tran idut avg vmeterdut#branch from=3u to=3.5u
let diff = v(outp)-v(outn)
meas tran dark avg diff from=3u to=3.5u
let bias_ratio = idut/idesign
let dark_mv = dark*1000
echo "bias_ratio = $&bias_ratio"
echo "dark_mv = $&dark_mv"
if (bias_ratio < 0.8) | (bias_ratio > 1.25)
  echo "Error: bias current is $&bias_ratio of its design value"
end
wrdata link.txt v(outp)-v(outn)
.endc
.end
