core_gain: differential gain of the drawn core from a current into pad_in, loaded by the followers
.include spice/frontend_core.spice
.include benches/fixture.spice

* the core alone: bias lines from bench currents into reference devices drawn as in bias_gen,
* at the typical bias current I_b of 21.8 uA, and the two followers as kit devices
.param ib=21.8u

vsup vdd 0 {vdd}
vpd vpd 0 1.8
xcore vdd 0 pad_in pad_rep vpd gp gn vbcg vbsink vbtail vcmref vclamp vdd vdd 0 frontend_core
xpadin pad_in ring_pad
xpadrep pad_rep ring_pad
iin 0 pad_in dc 0 ac 1

* vbsink: iref into the degenerated sink reference
isink vdd vbsink 10u
xsinkref vbsink vbsink nsink 0 sky130_fd_pr__nfet_01v8 L=3 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsinkdeg 0 nsink 0 sky130_fd_pr__res_high_po W=0.69 L=52.1
cvbsink vbsink 0 8p

* vbcg: the common-gate replica at 20 uA
icg vdd vbcg 20u
xcgref vbcg vbcg ncg 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=3.2 nf=1 ad=0.928 as=0.928 pd=7.0 ps=7.0
xcgres 0 ncg 0 sky130_fd_pr__res_high_po W=0.69 L=42
cvbcg vbcg 0 1.8p

* vclamp: 10 uA through RK into ncg and the clamp replica from tk
iclamp vdd tk 10u
xclampres ncg tk 0 sky130_fd_pr__res_high_po W=0.69 L=24.8
xclampref vclamp vclamp tk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xclampdeg 0 vclamp 0 sky130_fd_pr__res_high_po W=0.35 L=99.5
cvclamp vclamp 0 0.8p

* vbtail: four units at 4 I_b
itail vdd vbtail {4*ib}
xtailref vbtail vbtail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* vcmref: I_b through 13 units of R_D from vdd
icm vcmref 0 {ib}
xcm1 vdd c1 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm2 c1 c2 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm3 c2 c3 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm4 c3 c4 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm5 c4 c5 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm6 c5 c6 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm7 c6 c7 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm8 c7 c8 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm9 c8 c9 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm10 c9 c10 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm11 c10 c11 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm12 c11 c12 0 sky130_fd_pr__res_high_po W=2.85 L=11
xcm13 c12 vcmref 0 sky130_fd_pr__res_high_po W=2.85 L=11

* followers as in sf_buffer, sinks at 20 I_b
isf vdd vbsf {ib}
xsfref vbsf vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowp vdd gp outp 0 sky130_fd_pr__nfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xfollown vdd gn outn 0 sky130_fd_pr__nfet_01v8 L=0.3 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsinkp outp vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xsinkn outn vbsf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
cloadp outp 0 150f
cloadn outn 0 150f

.control
set num_threads=1
save gp gn
ac lin 1 10e6 10e6
let zcore = abs(v(gp)-v(gn))
let core_gain_dbohm = db(zcore)
echo "core_gain_dbohm = $&core_gain_dbohm"
.endc
.end
