oppoint: operating point of the macro, pad levels and headroom
.include spice/dilvex.spice
.include benches/fixture.spice
.option reltol=1e-5 vntol=1e-7

vsup vdd 0 {vdd}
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
op
let pad_v = min(v(pad_in), v(pad_rep))
* sink drain above its degenerated source; inner nets by the extracted core's flat names
let sink_vds_v = min(v(pad_in) - v(xdut.xcore.xsig_src), v(pad_rep) - v(xdut.xcore.xrep_src))
let cg_vds_v = v(xdut.xcore.a) - v(pad_in)
let tail_v = v(xdut.xcore.xgain_tail)
let pfet_vsd_v = v(vdd) - max(v(xdut.gp), v(xdut.gn))
let vbcg_headroom_v = v(vdd) - v(xdut.vbcg)
let supply_ma = -i(vsup)*1000
echo "pad_v = $&pad_v"
echo "sink_vds_v = $&sink_vds_v"
echo "cg_vds_v = $&cg_vds_v"
echo "tail_v = $&tail_v"
echo "pfet_vsd_v = $&pfet_vsd_v"
echo "vbcg_headroom_v = $&vbcg_headroom_v"
echo "supply_ma = $&supply_ma"
.endc
.end
