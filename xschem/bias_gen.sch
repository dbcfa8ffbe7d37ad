v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt W 20u L 4u: headroom at ss, 1.71 V, as W 10u L 2u had.
At half I_b it sits nearer weak inversion and its dVth sets
most of I_b's spread: 2.7%, 3.6%, 2.1% sigma at tt, ss, ff} 240 -590 0 0 0.2 0.2 {}
T {mirror pair with MP3} 580 -590 0 0 0.2 0.2 {}
T {W 8u L 4u: core unit at half I_b, the Vov of W 8u L 2u at full I_b.
Its dVth adds straight to I_b R_s (about 90 mV), so L 1u gave 4.5% sigma} 240 -330 0 0 0.2 0.2 {}
T {W 32u nf 4 L 4u: four MN1 units, K = 4} 580 -330 0 0 0.2 0.2 {}
T {W 1.41u L 36.2u: R_s about 8.6k, I_b 10.4 uA at tt, the old I_b of 20.7 uA halved;
half the current for the sleep row, I_b R_s kept} 580 -70 0 0 0.2 0.2 {}
T {eight MP4 units, 8 I_b into MN5 (82 uA at tt)} 920 -590 0 0 0.2 0.2 {}
T {W 16u nf 4 L 1u: vbtail reference, four 4u units at 2 I_b each,
so the tail (30 units), MET and MN7 keep their ratios;
four units halve its mismatch against its users} 920 -330 0 0 0.2 0.2 {}
T {two MP4 units, 2 I_b} 1260 -590 0 0 0.2 0.2 {}
T {W 4u L 1u: vbsf reference,
follower sinks W 80u L 1u are 20 units} 1260 -330 0 0 0.2 0.2 {}
T {wire load estimate} 920 -70 0 0 0.2 0.2 {}
T {wire load estimate} 1260 -70 0 0 0.2 0.2 {}
T {W 0.42u L 4u: weak pull-up of x,
nearly off once vbn is up} 1600 -590 0 0 0.2 0.2 {}
T {W 1u L 1u: pulls x low
once the core conducts} 1600 -330 0 0 0.2 0.2 {}
T {W 1u L 1u: start-up kick, pulls vbp to vss while x is high.
From vbp into vbn it could not fire at ss, -40 C: the ramp
couples vbn up to 0.6 V, x - vbn stays under a threshold,
and the core took 1 us to leave zero on its own} 1600 -70 0 0 0.2 0.2 {}
T {W 2.5u L 3u: vbsink reference,
sinks W 75u nf 30 L 3u are 30x} 240 190 0 0 0.2 0.2 {}
T {W 0.69u L 52.1u: 25k, 30x the sink
degeneration, so the ratio holds} 240 970 0 0 0.2 0.2 {}
T {W 0.69u L 50u: 24k into about 8 pF
of sink gates, pole near 1 MHz} 240 450 0 0 0.2 0.2 {}
T {wire load estimate,
long line to both sinks} 240 710 0 0 0.2 0.2 {}
T {W 2.5u L 3u: copy of MR0, 10 uA} 580 190 0 0 0.2 0.2 {}
T {as RR0} 580 970 0 0 0.2 0.2 {}
T {cascode of MPD, so MPD sees about the
0.2 V that the vbcg copies keep} 2280 450 0 0 0.2 0.2 {}
T {lvt W 40u L 2u: low Vdsat for the vbcg copies,
which keep only 0.14 V at ss, -40 C, 1.71 V
and give about 17.5 uA there} 580 450 0 0 0.2 0.2 {}
T {W 0.69u L 41.4u: 20k, 0.2 V
of cascode bias below np} 1940 710 0 0 0.2 0.2 {}
T {two copies of MPD,
20 uA into the replica} 1260 190 0 0 0.2 0.2 {}
T {lvt W 3.2u L 0.25u: replica, 1/15 of the
common-gate device at 20 uA} 1260 450 0 0 0.2 0.2 {}
T {W 0.69u L 42u: about 20k with the replica's 20 uA and tk's 8 uA,
sets the pad level near 0.67 V} 1260 710 0 0 0.2 0.2 {}
T {MIM 30u x 30u, about 1.8 pF:
AC ground for the common-gate gates}
T {W 0.35u L 99.5u: 100k into CCG, pole near 0.9 MHz; the supply reaches vbcgi through
the MPG drain junctions, and the pads follow vbcg on unequal capacitances} 1600 820 0 0 0.2 0.2 {} 1600 450 0 0 0.2 0.2 {}
T {wire load estimate} 1600 710 0 0 0.2 0.2 {}
T {W 4u L 1u: one MN5 unit, 2 I_b} 1940 -590 0 0 0.2 0.2 {}
T {RC0 to RC12: 13 units of R_D (W 2.85u L 11u, within 0.3% of its two L 4.87u pieces), so vcmref sits
13/15 of the natural load drop below vdd at every corner
and the CMFB correction carries about 4 I_b} 2280 -450 0 0 0.2 0.2 {}
T {wire load estimate} 2280 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -640 0 0 {name=MP3
W=20
L=4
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
C {devices/lab_pin.sym} 320 -670 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -640 0 0 {name=MP4
W=20
L=4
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
C {devices/lab_pin.sym} 660 -670 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -610 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -640 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 -640 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MN1
W=8
L=4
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
C {devices/lab_pin.sym} 320 -410 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 -380 0 0 {name=MN2
W=32
L=4
nf=4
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
C {devices/lab_pin.sym} 660 -410 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 -350 0 1 {name=l14 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 660 -380 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 -120 0 0 {name=RS
W=1.41
L=36.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l17 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -640 0 0 {name=MP5
W=160
L=4
nf=8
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
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -610 0 1 {name=l21 sig_type=std_logic lab=p5d}
C {devices/lab_pin.sym} 960 -640 0 0 {name=l22 sig_type=std_logic lab=vbph}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 -380 0 0 {name=MN5
W=16
L=1
nf=4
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
C {devices/lab_pin.sym} 1000 -410 0 1 {name=l24 sig_type=std_logic lab=vbtaili}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l25 sig_type=std_logic lab=n5s}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l26 sig_type=std_logic lab=vbtaili}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -640 0 0 {name=MP6
W=40
L=4
nf=2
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
C {devices/lab_pin.sym} 1340 -670 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -610 0 1 {name=l29 sig_type=std_logic lab=p6d}
C {devices/lab_pin.sym} 1300 -640 0 0 {name=l30 sig_type=std_logic lab=vbph}
C {devices/lab_pin.sym} 1340 -640 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -380 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1340 -410 0 1 {name=l32 sig_type=std_logic lab=vbsfi}
C {devices/lab_pin.sym} 1340 -350 0 1 {name=l33 sig_type=std_logic lab=n6s}
C {devices/lab_pin.sym} 1300 -380 0 0 {name=l34 sig_type=std_logic lab=vbsfi}
C {devices/lab_pin.sym} 1340 -380 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 -120 0 0 {name=CWT
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l36 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 980 -90 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1320 -120 0 0 {name=CWF
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l38 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -640 0 0 {name=MSP
W=0.42
L=4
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
C {devices/lab_pin.sym} 1680 -670 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -610 0 1 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1640 -640 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1680 -640 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -380 0 0 {name=MSN
W=1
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
C {devices/lab_pin.sym} 1680 -410 0 1 {name=l44 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1680 -350 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -380 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1680 -380 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -120 0 0 {name=MSK
W=1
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
C {devices/lab_pin.sym} 1680 -150 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1680 -90 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -120 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1680 -120 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MR0
W=2.5
L=3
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
C {devices/lab_pin.sym} 320 110 0 1 {name=l52 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 170 0 1 {name=l53 sig_type=std_logic lab=nr0}
C {devices/lab_pin.sym} 280 140 0 0 {name=l54 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 140 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 920 0 0 {name=RR0
W=0.69
L=52.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 890 0 1 {name=l56 sig_type=std_logic lab=nr0}
C {devices/lab_pin.sym} 300 950 0 1 {name=l57 sig_type=std_logic lab=rr0b}
C {devices/lab_pin.sym} 280 920 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=RF
W=0.69
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 370 0 1 {name=l59 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 300 430 0 1 {name=l60 sig_type=std_logic lab=vbsinkf}
C {devices/lab_pin.sym} 280 400 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 660 0 0 {name=CWS
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 630 0 1 {name=l62 sig_type=std_logic lab=vbsink}
C {devices/lab_pin.sym} 300 690 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MR1
W=2.5
L=3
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
C {devices/lab_pin.sym} 660 110 0 1 {name=l64 sig_type=std_logic lab=npc}
C {devices/lab_pin.sym} 660 170 0 1 {name=l65 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 620 140 0 0 {name=l66 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 660 140 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 920 0 0 {name=RR1
W=0.69
L=52.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 890 0 1 {name=l68 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 640 950 0 1 {name=l69 sig_type=std_logic lab=rr1b}
C {devices/lab_pin.sym} 620 920 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 400 0 0 {name=MPDC
W=40
L=2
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
C {devices/lab_pin.sym} 2360 370 0 1 {name=l71 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 2360 430 0 1 {name=l72 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l73 sig_type=std_logic lab=npc}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 400 0 0 {name=MPD
W=40
L=2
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
C {devices/lab_pin.sym} 660 370 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 430 0 1 {name=l76 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l77 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 660 400 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2000 660 0 0 {name=RCAS
W=0.69
L=41.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l87 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2000 690 0 1 {name=l88 sig_type=std_logic lab=npc}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 140 0 0 {name=MPG[1:0]
W=40
L=2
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
C {devices/lab_pin.sym} 1340 110 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l97 sig_type=std_logic lab=pgd}
C {devices/lab_pin.sym} 1300 140 0 0 {name=l98 sig_type=std_logic lab=nph}
C {devices/lab_pin.sym} 1340 140 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 400 0 0 {name=MCG
W=3.2
L=0.25
nf=1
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
C {devices/lab_pin.sym} 1340 370 0 1 {name=l100 sig_type=std_logic lab=vbcgi}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l101 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l102 sig_type=std_logic lab=vbcgi}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 660 0 0 {name=RCG
W=0.69
L=42
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l104 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 660 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 400 0 0 {name=CCG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 370 0 1 {name=l107 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 1660 430 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1660 660 0 0 {name=CWG
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1660 630 0 1 {name=l109 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 1660 690 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -640 0 0 {name=MN7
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
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l111 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 2020 -610 0 1 {name=l112 sig_type=std_logic lab=n7s}
C {devices/lab_pin.sym} 1980 -640 0 0 {name=l113 sig_type=std_logic lab=vbtaili}
C {devices/lab_pin.sym} 2020 -640 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2340 -540 0 0 {name=RC0
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 -570 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 -510 0 1 {name=l116 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 2320 -540 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2440 -540 0 0 {name=RC1
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2440 -570 0 1 {name=l118 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 2440 -510 0 1 {name=l119 sig_type=std_logic lab=cm2}
C {devices/lab_pin.sym} 2420 -540 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2540 -540 0 0 {name=RC2
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2540 -570 0 1 {name=l121 sig_type=std_logic lab=cm2}
C {devices/lab_pin.sym} 2540 -510 0 1 {name=l122 sig_type=std_logic lab=cm3}
C {devices/lab_pin.sym} 2520 -540 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 -540 0 0 {name=RC3
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 -570 0 1 {name=l124 sig_type=std_logic lab=cm3}
C {devices/lab_pin.sym} 2640 -510 0 1 {name=l125 sig_type=std_logic lab=cm4}
C {devices/lab_pin.sym} 2620 -540 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2740 -540 0 0 {name=RC4
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2740 -570 0 1 {name=l127 sig_type=std_logic lab=cm4}
C {devices/lab_pin.sym} 2740 -510 0 1 {name=l128 sig_type=std_logic lab=cm5}
C {devices/lab_pin.sym} 2720 -540 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2840 -540 0 0 {name=RC5
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2840 -570 0 1 {name=l130 sig_type=std_logic lab=cm5}
C {devices/lab_pin.sym} 2840 -510 0 1 {name=l131 sig_type=std_logic lab=cm6}
C {devices/lab_pin.sym} 2820 -540 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2940 -540 0 0 {name=RC6
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2940 -570 0 1 {name=l133 sig_type=std_logic lab=cm6}
C {devices/lab_pin.sym} 2940 -510 0 1 {name=l134 sig_type=std_logic lab=cm7}
C {devices/lab_pin.sym} 2920 -540 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3040 -540 0 0 {name=RC7
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3040 -570 0 1 {name=l136 sig_type=std_logic lab=cm7}
C {devices/lab_pin.sym} 3040 -510 0 1 {name=l137 sig_type=std_logic lab=cm8}
C {devices/lab_pin.sym} 3020 -540 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3140 -540 0 0 {name=RC8
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3140 -570 0 1 {name=l139 sig_type=std_logic lab=cm8}
C {devices/lab_pin.sym} 3140 -510 0 1 {name=l140 sig_type=std_logic lab=cm9}
C {devices/lab_pin.sym} 3120 -540 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3240 -540 0 0 {name=RC9
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3240 -570 0 1 {name=l142 sig_type=std_logic lab=cm9}
C {devices/lab_pin.sym} 3240 -510 0 1 {name=l143 sig_type=std_logic lab=cm10}
C {devices/lab_pin.sym} 3220 -540 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3340 -540 0 0 {name=RC10
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3340 -570 0 1 {name=l145 sig_type=std_logic lab=cm10}
C {devices/lab_pin.sym} 3340 -510 0 1 {name=l146 sig_type=std_logic lab=cm11}
C {devices/lab_pin.sym} 3320 -540 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3440 -540 0 0 {name=RC11
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3440 -570 0 1 {name=l148 sig_type=std_logic lab=cm11}
C {devices/lab_pin.sym} 3440 -510 0 1 {name=l149 sig_type=std_logic lab=cm12}
C {devices/lab_pin.sym} 3420 -540 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3540 -540 0 0 {name=RC12
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3540 -570 0 1 {name=l151 sig_type=std_logic lab=cm12}
C {devices/lab_pin.sym} 3540 -510 0 1 {name=l152 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 3520 -540 0 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2340 -120 0 0 {name=CWC
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2340 -150 0 1 {name=l154 sig_type=std_logic lab=vcmref}
C {devices/lab_pin.sym} 2340 -90 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -640 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 40 -610 0 0 {name=p4 lab=vbcg}
C {devices/opin.sym} 40 -580 0 0 {name=p5 lab=vbsink}
C {devices/opin.sym} 40 -550 0 0 {name=p6 lab=vbtail}
C {devices/opin.sym} 40 -520 0 0 {name=p7 lab=vbsf}
C {devices/opin.sym} 40 -490 0 0 {name=p8 lab=vcmref}
C {sky130_fd_pr/res_high_po.sym} 1660 900 0 0 {name=RBG
W=0.35
L=99.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1660 870 0 1 {name=l156 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 1660 930 0 1 {name=l157 sig_type=std_logic lab=vbcgh}
C {devices/lab_pin.sym} 1640 900 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 140 0 0 {name=MPK
W=40
L=2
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
T {copy of MPD, 10 uA through RK into ncg} 2760 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 110 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l160 sig_type=std_logic lab=pkd}
C {devices/lab_pin.sym} 2680 140 0 0 {name=l161 sig_type=std_logic lab=nph}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2700 660 0 0 {name=RK
W=0.69
L=24.8
model=res_high_po
spiceprefix=X
mult=1}
T {W 0.69u L 24.8u: about 12k, so tk sits near 0.12 V above ncg,
the replica's pad level, at every corner} 2760 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 630 0 1 {name=l163 sig_type=std_logic lab=tk}
C {devices/lab_pin.sym} 2700 690 0 1 {name=l164 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 2680 660 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 400 0 0 {name=MKR
W=20
L=0.15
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
T {W 20u L 0.15u: replica of the pad clamps (W 80u),
diode from tk at about 3 uA, so vclamp sits one clamp threshold below tk} 3160 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l166 sig_type=std_logic lab=tk}
C {devices/lab_pin.sym} 3120 430 0 1 {name=l167 sig_type=std_logic lab=vclampi}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l168 sig_type=std_logic lab=vclampi}
C {devices/lab_pin.sym} 3120 400 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3100 660 0 0 {name=RDL
W=0.35
L=99.5
model=res_high_po
spiceprefix=X
mult=1}
T {100k: the replica's current} 3160 650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3100 630 0 1 {name=l170 sig_type=std_logic lab=vclampi}
C {devices/lab_pin.sym} 3100 690 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 660 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 400 0 0 {name=CCL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {MIM 20u x 20u, about 0.8 pF: holds vclamp while the clamps conduct} 3560 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3500 370 0 1 {name=l173 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 3500 430 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/opin.sym} 40 -460 0 0 {name=p9 lab=vclamp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=SP5
W=6
L=0.5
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
C {devices/lab_pin.sym} 320 1170 0 1 {name=l175 sig_type=std_logic lab=p5d}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l176 sig_type=std_logic lab=vbtaili}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l177 sig_type=std_logic lab=wake_b}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {lvt W 6u L 0.5u: cuts MP5 asleep; a gate at wake_b, on vss while awake, keeps supply ripple off vbtaili.
L 0.5u: at L 0.35u the four cuts leaked 3.3 uA at ff, 85 C asleep} 300 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1200 0 0 {name=SP6
W=3
L=0.5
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
C {devices/lab_pin.sym} 660 1170 0 1 {name=l179 sig_type=std_logic lab=p6d}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l180 sig_type=std_logic lab=vbsfi}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l181 sig_type=std_logic lab=wake_b}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1200 0 0 {name=SPG
W=12
L=0.5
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
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l183 sig_type=std_logic lab=pgd}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l184 sig_type=std_logic lab=vbcgi}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l185 sig_type=std_logic lab=wake_b}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {lvt W 12u L 0.5u: cuts the vbcg copies, 12 mV at ss where they keep 0.2 V;
pfet_01v8 W 2u L 0.15u dropped 60 mV and moved vbcg 18 mV} 980 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1200 0 0 {name=SPK
W=6
L=0.5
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
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l187 sig_type=std_logic lab=pkd}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l188 sig_type=std_logic lab=tk}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l189 sig_type=std_logic lab=wake_b}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=MHTN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l191 sig_type=std_logic lab=vbtaili}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l192 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l193 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1700 0 0 {name=MHTP
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 320 1730 0 1 {name=l195 sig_type=std_logic lab=vbtaili}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l196 sig_type=std_logic lab=vbtail}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l197 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 320 1700 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1500 0 0 {name=MHFN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l199 sig_type=std_logic lab=vbsfi}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l200 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l201 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 660 1500 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1700 0 0 {name=MHFP
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 660 1730 0 1 {name=l203 sig_type=std_logic lab=vbsfi}
C {devices/lab_pin.sym} 660 1670 0 1 {name=l204 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l205 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 660 1700 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1500 0 0 {name=MHGN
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
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l207 sig_type=std_logic lab=vbcgi}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l208 sig_type=std_logic lab=vbcgh}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l209 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 1000 1500 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1700 0 0 {name=MHGP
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
C {devices/lab_pin.sym} 1000 1730 0 1 {name=l211 sig_type=std_logic lab=vbcgi}
C {devices/lab_pin.sym} 1000 1670 0 1 {name=l212 sig_type=std_logic lab=vbcgh}
C {devices/lab_pin.sym} 960 1700 0 0 {name=l213 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1000 1700 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1500 0 0 {name=MHCN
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
C {devices/lab_pin.sym} 1340 1470 0 1 {name=l215 sig_type=std_logic lab=vclampi}
C {devices/lab_pin.sym} 1340 1530 0 1 {name=l216 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=l217 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 1340 1500 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1700 0 0 {name=MHCP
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
C {devices/lab_pin.sym} 1340 1730 0 1 {name=l219 sig_type=std_logic lab=vclampi}
C {devices/lab_pin.sym} 1340 1670 0 1 {name=l220 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1300 1700 0 0 {name=l221 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1340 1700 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1500 0 0 {name=MHSN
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
C {devices/lab_pin.sym} 1680 1470 0 1 {name=l223 sig_type=std_logic lab=vbsinkf}
C {devices/lab_pin.sym} 1680 1530 0 1 {name=l224 sig_type=std_logic lab=vbsink}
C {devices/lab_pin.sym} 1640 1500 0 0 {name=l225 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 1680 1500 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1700 0 0 {name=MHSP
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
C {devices/lab_pin.sym} 1680 1730 0 1 {name=l227 sig_type=std_logic lab=vbsinkf}
C {devices/lab_pin.sym} 1680 1670 0 1 {name=l228 sig_type=std_logic lab=vbsink}
C {devices/lab_pin.sym} 1640 1700 0 0 {name=l229 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1680 1700 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1500 0 0 {name=MHPN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l231 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l232 sig_type=std_logic lab=vbph}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l233 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1700 0 0 {name=MHPP
W=2
L=0.35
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
C {devices/lab_pin.sym} 2020 1730 0 1 {name=l235 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 1670 0 1 {name=l236 sig_type=std_logic lab=vbph}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l237 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 2020 1700 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1500 0 0 {name=MHNN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1470 0 1 {name=l239 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2360 1530 0 1 {name=l240 sig_type=std_logic lab=nph}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l241 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 2360 1500 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1700 0 0 {name=MHNP
W=2
L=0.35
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
C {devices/lab_pin.sym} 2360 1730 0 1 {name=l243 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2360 1670 0 1 {name=l244 sig_type=std_logic lab=nph}
C {devices/lab_pin.sym} 2320 1700 0 0 {name=l245 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 2360 1700 0 1 {name=l246 sig_type=std_logic lab=vdd}
T {lvt W 0.42u, p L 0.35u: vbtail and vbsf sit near 0.8 V,
where pfet_01v8 and nfet_01v8 both starve at ss, -40 C} 340 1580 0 0 0.2 0.2 {}
T {lvt W 2u, p L 0.35u: vbp and np sit at 0.8 to 1.45 V; through W 0.42u
pfet_01v8 and nfet_01v8 the copies' 7 pF of gate took 4 us to follow
vbp at ss, -40 C, and the startup bench settled in 12 to 15 us} 2040 1580 0 0 0.2 0.2 {}
T {line holds: each line keeps its charge while link is low, so the stopped devices' channel charge returns to it at the wake} 300 1420 0 0 0.2 0.2 {}
T {the copies' gates hold apart from vbp and np, so that their channel charge does not move the core} 300 1440 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -440 0 0 {name=p10 lab=wake}
C {devices/ipin.sym} 40 -410 0 0 {name=p11 lab=wake_b}
C {devices/ipin.sym} 40 -380 0 0 {name=p12 lab=link}
C {devices/ipin.sym} 40 -350 0 0 {name=p13 lab=link_b}
T {replicas of the branch switches, always on, at the current density of the switches they copy} 300 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=SR0
W=1.33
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
C {devices/lab_pin.sym} 320 1870 0 1 {name=l247 sig_type=std_logic lab=rr0b}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l250 sig_type=std_logic lab=vss}
T {W 1.33u: the sink switch at 10 uA} 360 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1900 0 0 {name=SR1
W=1.33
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
C {devices/lab_pin.sym} 660 1870 0 1 {name=l251 sig_type=std_logic lab=rr1b}
C {devices/lab_pin.sym} 660 1930 0 1 {name=l252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 1900 0 1 {name=l254 sig_type=std_logic lab=vss}
T {as SR0} 700 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1900 0 0 {name=SN5
W=8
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
C {devices/lab_pin.sym} 1000 1870 0 1 {name=l255 sig_type=std_logic lab=n5s}
C {devices/lab_pin.sym} 1000 1930 0 1 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 1900 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1900 0 1 {name=l258 sig_type=std_logic lab=vss}
T {W 8u: the tail switch at 4 I_b} 1040 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1900 0 0 {name=SN6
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
C {devices/lab_pin.sym} 1340 1870 0 1 {name=l259 sig_type=std_logic lab=n6s}
C {devices/lab_pin.sym} 1340 1930 0 1 {name=l260 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1900 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 1900 0 1 {name=l262 sig_type=std_logic lab=vss}
T {W 2u: the follower switch at I_b} 1380 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1900 0 0 {name=SN7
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
C {devices/lab_pin.sym} 1680 1870 0 1 {name=l263 sig_type=std_logic lab=n7s}
C {devices/lab_pin.sym} 1680 1930 0 1 {name=l264 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 1900 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 1900 0 1 {name=l266 sig_type=std_logic lab=vss}
T {as the error tail switch} 1720 1890 0 0 0.2 0.2 {}
