cmfb: common-mode loop gain of the gain stage by Tian's probe
.include benches/fixture.spice

* the core as in frontend_core, with the loop opened between cmfb_out and cmfb_in
vsup vdd 0 {vdd}
vpd vpd 0 1.8
xiref vdd iref iref_source
xpins vdd 0 t4 t3 t2 t1 t0 trim_pins code=0
xbias vdd 0 iref vbcg vbsink vbtail vbsf vcmref vclamp vdd 0 vdd 0 bias_gen
xreference vdd 0 vbdac refloop refloop trim_reference
xsig vdd 0 pad_in a vbcg vbsink vload vclamp vdd cg_input
xrep vdd 0 pad_rep b vbcg vbsink vload vclamp vdd cg_input
xcrep pad_rep vpd sky130_fd_pr__cap_mim_m3_1 W=11.8 L=11.8 MF=1
xrfsig vload vdd 0 sky130_fd_pr__res_high_po_5p73 W=5.73 L=2.24
xrfrep vload vdd 0 sky130_fd_pr__res_high_po_5p73 W=5.73 L=2.24
xcfsig 0 vload 0 0 sky130_fd_pr__nfet_01v8 L=10 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xcfrep 0 vload 0 0 sky130_fd_pr__nfet_01v8 L=10 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xgain vdd 0 a b gp gn vbtail vcmref cmo cmi vdd vdd 0 gain_stage
xbufp vdd 0 gp outp vbsf vdd sf_buffer
xbufn vdd 0 gn outn vbsf vdd sf_buffer
xdac vdd 0 vbdac en_p[4] en_p[3] en_p[2] en_p[1] en_p[0] en_n[4] en_n[3] en_n[2] en_n[1] en_n[0] gp gn vdd vdd 0 trim_dac
xdec vdd 0 t4 t3 t2 t1 t0 en_p[4] en_p[3] en_p[2] en_p[1] en_p[0] en_n[4] en_n[3] en_n[2] en_n[1] en_n[0] trim_decoder
xpd vpd pd pad_in photodiode
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
cloadp outp 0 150f
cloadn outn 0 150f

* probe: voltage in series, current into its positive side
vprobe cmo cmi dc 0 ac 1
iprobe 0 cmo dc 0 ac 0

.control
set num_threads=1
save cmo cmi vprobe#branch
ac dec 40 1e3 1e10
let va = v(cmo)
let ia = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e10
let loop = -1/(1-1/(2*(ac1.ia*v(cmo) - ac1.va*i(vprobe)) + ac1.va + i(vprobe)))
let loop_mag = abs(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_deg find loop_deg when loop_mag=1 fall=1
let dc_gain_db = db(loop_mag[0])
let phase_margin_deg = 180 + unity_deg
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_mhz = $&unity_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
