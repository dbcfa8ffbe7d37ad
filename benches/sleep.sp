sleep: supply current asleep after a long sleep, then the average power at 10% receive duty, dark
.include spice/dilvex.spice
.include benches/fixture.spice
.include build/stim/sleep.inc

vsup vdd 0 {vdd}
vpd vpd 0 1.8
* the reference current is drawn from vdd through its own meter, so vsup carries it too
vmeteriref vdd irefsupply 0
xiref irefsupply iref iref_source
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code=-6
renable enable_drive enable 1k
xdut vdd 0 pad_in pad_rep vpd outp outn iref t4 t3 t2 t1 t0 enable dilvex
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
iph vpd pd dc 0
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsup#branch vmeteriref#branch vdd enable
* sinks as the drop across their degeneration; at code -6 unit xmu0 is on the dump and xmu1a is steered
save xdut.xcore.xsig_src xdut.xcore.xsig_sbot xdut.xcore.xrep_src xdut.xcore.xrep_sbot
save @m.xdut.xdac.xmu0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xmu1a.msky130_fd_pr__nfet_01v8[id]
* 1 ns steps keep the power within 0.02% of a 50 ps run
tran 10p 5.2u 0 1n
let supply_current = -vsup#branch
let iref_current = vmeteriref#branch
let sink_signal = v(xdut.xcore.xsig_src)-v(xdut.xcore.xsig_sbot)
let sink_replica = v(xdut.xcore.xrep_src)-v(xdut.xcore.xrep_sbot)
let unit_dump = @m.xdut.xdac.xmu0.msky130_fd_pr__nfet_01v8[id]
let unit_steered = @m.xdut.xdac.xmu1a.msky130_fd_pr__nfet_01v8[id]
wrdata sleep.txt supply_current v(vdd) iref_current v(enable) sink_signal sink_replica unit_dump unit_steered
.endc
.end
