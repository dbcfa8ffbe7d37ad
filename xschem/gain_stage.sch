v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 400 -860 0 0 {name=RDP1
W=2.85
L=4.87
model=res_high_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 400 -760 0 0 {name=RDP2
W=2.85
L=4.87
model=res_high_po_2p85
spiceprefix=X
mult=1
}
T {R_D 1.4k, same type as R_S of the beta multiplier: gm R_D holds} 430 -870 0 0 0.2 0.2 {}
T {two series pieces each, alternated with R_D of the other side; 4.87u a piece for the end contacts, 1.40k in all} 430 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -860 0 0 {name=RDN1
W=2.85
L=4.87
model=res_high_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 600 -760 0 0 {name=RDN2
W=2.85
L=4.87
model=res_high_po_2p85
spiceprefix=X
mult=1
}
T {R_D 1.4k} 630 -870 0 0 0.2 0.2 {}
T {fixed-width model, the one the drawn piece extracts to} 630 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -560 0 0 {name=M1A
W=12
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -460 0 0 {name=M1B
W=12
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {pair, 0.3 mA near weak inversion: gm R_D about 4.3; W 24u L 0.35u since node a's capacitance against R_L 1.8k sets the bandwidth; lvt leaves the tail headroom at ss} 440 -570 0 0 0.2 0.2 {}
T {halves of a cross-coupled quad} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -560 0 0 {name=M2A
W=12
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -460 0 0 {name=M2B
W=12
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {pair} 640 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -340 0 0 {name=MT
W=120
L=1
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {tail: 30 of the vbtail reference's 4u units, 0.6 mA at tt} 540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -860 0 0 {name=RSP
W=0.35
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {sense, about 19k: 7% load on R_D} 930 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -760 0 0 {name=RSN
W=0.35
L=18
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {sense; fixed-width model, as for R_D} 1030 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -660 0 0 {name=ME3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {mirror load; lvt so the input pair keeps its Vds} 940 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -660 0 0 {name=ME4
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {mirror load} 1240 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -520 0 0 {name=ME1A
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 -420 0 0 {name=ME1B
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {error pair, 10 uA each} 940 -530 0 0 0.2 0.2 {}
T {halves, interdigitated in one row with ME2} 940 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -520 0 0 {name=ME2A
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -420 0 0 {name=ME2B
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {error pair} 1240 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -300 0 0 {name=MET
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {error tail 20 uA, one vbtail unit} 1090 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -660 0 0 {name=MCP1
W=48
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -560 0 0 {name=MCP2
W=48
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {correction, about 2 I_b since vcmref tracks the natural drop; W 96u keeps Vdsat well under the 0.24 V left at ss with the trim at full scale} 1540 -670 0 0 0.2 0.2 {}
T {halves of a cross-coupled quad} 1540 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -460 0 0 {name=MCN1
W=48
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -360 0 0 {name=MCN2
W=48
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {correction} 1740 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -320 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 40 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 40 -240 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 40 -200 0 0 {name=p7 lab=vbtail}
C {devices/ipin.sym} 40 -160 0 0 {name=p8 lab=vcmref}
C {devices/opin.sym} 40 -120 0 0 {name=p9 lab=cmfb_out}
C {devices/ipin.sym} 40 -80 0 0 {name=p10 lab=cmfb_in}
T {cmfb_out and cmfb_in are joined at the level above, so the cmfb bench can open the loop there} 40 -40 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 400 -830 0 1 {name=l1 sig_type=std_logic lab=rdp_mid}
C {devices/lab_pin.sym} 400 -890 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -860 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -730 0 1 {name=l4 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 -790 0 1 {name=l5 sig_type=std_logic lab=rdp_mid}
C {devices/lab_pin.sym} 380 -760 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -830 0 1 {name=l7 sig_type=std_logic lab=rdn_mid}
C {devices/lab_pin.sym} 600 -890 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -860 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -730 0 1 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 -790 0 1 {name=l11 sig_type=std_logic lab=rdn_mid}
C {devices/lab_pin.sym} 580 -760 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -590 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 -560 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 400 -530 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -560 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -490 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 -460 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 -460 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -590 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 560 -560 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 -560 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 560 -460 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 -460 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -340 0 0 {name=l30 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 500 -310 0 1 {name=l31 sig_type=std_logic lab=tsw}
C {devices/lab_pin.sym} 500 -340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -830 0 1 {name=l33 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 900 -890 0 1 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 -860 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -730 0 1 {name=l36 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1000 -790 0 1 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -690 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -660 0 0 {name=l40 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l41 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 900 -660 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -690 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -660 0 0 {name=l44 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l45 sig_type=std_logic lab=cmfb_out}
C {devices/lab_pin.sym} 1200 -660 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -550 0 1 {name=l47 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 860 -520 0 0 {name=l48 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 900 -490 0 1 {name=l49 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 900 -520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -450 0 1 {name=l51 sig_type=std_logic lab=dio}
C {devices/lab_pin.sym} 860 -420 0 0 {name=l52 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 900 -390 0 1 {name=l53 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 900 -420 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -550 0 1 {name=l55 sig_type=std_logic lab=cmfb_out}
C {devices/lab_pin.sym} 1160 -520 0 0 {name=l56 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 1200 -490 0 1 {name=l57 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 1200 -520 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=l59 sig_type=std_logic lab=cmfb_out}
C {devices/lab_pin.sym} 1160 -420 0 0 {name=l60 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 1200 -390 0 1 {name=l61 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 1200 -420 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1050 -330 0 1 {name=l63 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 1010 -300 0 0 {name=l64 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 1050 -270 0 1 {name=l65 sig_type=std_logic lab=esw}
C {devices/lab_pin.sym} 1050 -300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -690 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -660 0 0 {name=l68 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1500 -660 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -590 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 -560 0 0 {name=l72 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1500 -530 0 1 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1500 -560 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -490 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -460 0 0 {name=l76 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1700 -460 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -390 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -360 0 0 {name=l80 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l81 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1700 -360 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=MTSW
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l83 sig_type=std_logic lab=tsw}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l85 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {tail switch: W 60u, 4 mV at 0.6 mA} 540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -200 0 0 {name=MESW
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 -230 0 1 {name=l87 sig_type=std_logic lab=esw}
C {devices/lab_pin.sym} 1050 -170 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1010 -200 0 0 {name=l89 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 1050 -200 0 1 {name=l90 sig_type=std_logic lab=vss}
T {error tail switch} 1090 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -250 0 0 {name=MHN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -280 0 1 {name=l91 sig_type=std_logic lab=cmfb_in}
C {devices/lab_pin.sym} 1500 -220 0 1 {name=l92 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1460 -250 0 0 {name=l93 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 1500 -250 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -250 0 0 {name=MHP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l95 sig_type=std_logic lab=cmfb_in}
C {devices/lab_pin.sym} 1700 -280 0 1 {name=l96 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1660 -250 0 0 {name=l97 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1700 -250 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {cmg hold: asleep the correction gates keep their charge, since the error amplifier
would take over 100 ns to slew their 1.6 pF back} 1480 -180 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 0 0 0 {name=p11 lab=wake}
C {devices/ipin.sym} 40 40 0 0 {name=p12 lab=link}
C {devices/ipin.sym} 40 80 0 0 {name=p13 lab=link_b}
