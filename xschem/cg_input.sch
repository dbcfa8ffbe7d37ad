v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 400 -720 0 0 {name=RL1
W=5.73
L=14.6
model=res_high_po_5p73
spiceprefix=X
mult=1
}
T {R_L 1.8k from the filtered load rail: W 5.73u and 167 um2 hold its match, since I_sink dR_L leads the offset} 430 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -620 0 0 {name=RL2
W=5.73
L=14.6
model=res_high_po_5p73
spiceprefix=X
mult=1
}
T {two series halves of 0.90k for the cross-coupled quad} 430 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -480 0 0 {name=MCG
W=48
L=0.25
nf=6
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
T {common gate, 0.3 mA at the density of the W 3.2u vbcg replica: 1/(gm+gmb) near 210 Ohm; W 48u for the pad's
settling after an overload, which the input pole sets; lvt keeps vbcg below vdd - 0.3 V at ss} 440 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=MSINK1
W=37.5
L=3
nf=15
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
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MSINK2
W=37.5
L=3
nf=15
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
T {sink 30x the vbsink reference in 2.5u fingers, 225 um2: L 3u holds flicker down; a smaller gate bypasses R_S less above 100 MHz} 580 -320 0 0 0.2 0.2 {}
T {two halves of 15 fingers for the cross-coupled quad} 580 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -180 0 0 {name=RS1
W=5.73
L=28.24
model=res_high_po_5p73
spiceprefix=X
mult=1
}
T {two 1.67k in parallel, 836 Ohm and 0.25 V of degeneration: sink noise near 4kT/R_S; 324 um2 for match} 580 -190 0 0 0.2 0.2 {}
T {res_high_po_5p73 here and in R_L: the name the 5.73u layout extracts to, with the same model} 580 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -180 0 0 {name=RS2
W=5.73
L=28.24
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {sky130_fd_pr/diode.sym} 1100 -300 0 0 {name=DN
model=diode_pw2nd_05v5
area=40
perim=26
spiceprefix=X
}
T {ESD to vss, 40 um2, drawn 5u x 8u} 1130 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=MESD
W=40
L=0.5
nf=4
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
T {ESD to vdd: gate-tied pfet, its drain junction is the up diode; the kit's pd2nw diode model drifts in transient} 1160 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -120 0 0 {name=MCL
W=80
L=0.15
nf=16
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
T {overload clamp, 4x its vclamp replica: off at the pad level, it conducts from about 0.2 V above it,
so an overloaded pad returns well inside a bit} 1160 -130 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -240 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -200 0 0 {name=p3 lab=pad}
C {devices/opin.sym} 40 -160 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 40 -120 0 0 {name=p5 lab=vbcg}
C {devices/ipin.sym} 40 -80 0 0 {name=p6 lab=vbsink}
C {devices/iopin.sym} 40 -40 0 0 {name=p7 lab=vload}
C {devices/ipin.sym} 40 0 0 0 {name=p8 lab=vclamp}
C {devices/lab_pin.sym} 400 -750 0 1 {name=l1 sig_type=std_logic lab=vload}
C {devices/lab_pin.sym} 400 -690 0 1 {name=l24 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -650 0 1 {name=l26 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 400 -590 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -510 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l5 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l6 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 400 -480 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l8 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l9 sig_type=std_logic lab=vbsink}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l10 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l12 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l13 sig_type=std_logic lab=sbot}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l15 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l16 sig_type=std_logic lab=sbot}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l18 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l20 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1080 -480 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -510 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l27 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l28 sig_type=std_logic lab=vbsink}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l29 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l31 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l32 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l33 sig_type=std_logic lab=csw}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=MSW
W=40
L=0.15
nf=8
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
C {devices/lab_pin.sym} 400 30 0 1 {name=l35 sig_type=std_logic lab=sbot}
C {devices/lab_pin.sym} 400 90 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 60 0 0 {name=l37 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 400 60 0 1 {name=l38 sig_type=std_logic lab=vss}
T {sink switch below R_S: W 40u holds 3 mV at 0.3 mA, and its junctions sit on a node that R_on ties to vss} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MCSW
W=40
L=0.15
nf=8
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
C {devices/lab_pin.sym} 1120 30 0 1 {name=l39 sig_type=std_logic lab=csw}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l41 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l42 sig_type=std_logic lab=vss}
T {clamp switch: asleep the pad rises once the sink stops, and the clamp would carry 30 uA at ff, 85 C} 1160 50 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 40 0 0 {name=p9 lab=wake}
