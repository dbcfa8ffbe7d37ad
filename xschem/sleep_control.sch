v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MI1P
W=0.84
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
C {devices/lab_pin.sym} 220 -570 0 1 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l3 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input buffer} 260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MI1N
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
C {devices/lab_pin.sym} 220 -530 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l7 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MI2P
W=0.84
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
C {devices/lab_pin.sym} 220 -370 0 1 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l11 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MI2N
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=RD1
W=0.35
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l17 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l19 sig_type=std_logic lab=vss}
T {W 0.35u L 10u: about 1.5 ns with MCD1} 630 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MCD1
W=2
L=2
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l23 sig_type=std_logic lab=vss}
T {W 2u L 2u: 34 fF} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MI3P
W=0.84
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
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l24 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l26 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MI3N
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
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l28 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l30 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MI4P
W=0.84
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
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l32 sig_type=std_logic lab=en_d1}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l34 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MI4N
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l36 sig_type=std_logic lab=en_d1}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l38 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=RD2
W=0.35
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l40 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
T {W 0.35u L 80u: about 6 ns with MCD2, so the lines rejoin after every branch has restarted} 630 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MCD2
W=4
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
C {devices/lab_pin.sym} 620 70 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 130 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l45 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 620 100 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W 4u L 4u: 130 fF} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MI5P
W=0.84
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
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l47 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l49 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MI5N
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l51 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l53 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MI6P
W=0.84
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
C {devices/lab_pin.sym} 1020 130 0 1 {name=l55 sig_type=std_logic lab=en_d2}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l57 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MI6N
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l59 sig_type=std_logic lab=en_d2}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l61 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MW1
W=1.68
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
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l63 sig_type=std_logic lab=nwx}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l65 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {wake: en or en_d1, so the branches stop about 1 ns after the lines are held} 1460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=MW2
W=1.68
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
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l67 sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l68 sig_type=std_logic lab=nwx}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l69 sig_type=std_logic lab=en_d1}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MW3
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
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l71 sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l73 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MW4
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
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l75 sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l77 sig_type=std_logic lab=en_d1}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MI7P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l79 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l81 sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MI7N
W=4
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
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l83 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l85 sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=ML1
W=0.84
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
C {devices/lab_pin.sym} 1420 30 0 1 {name=l87 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l89 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {link: en and en_d2, so the lines rejoin about 5 ns after the branches restart} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=ML2
W=0.84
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
C {devices/lab_pin.sym} 1620 30 0 1 {name=l91 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l93 sig_type=std_logic lab=en_d2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=ML3
W=0.84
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
C {devices/lab_pin.sym} 1420 120 0 1 {name=l95 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l96 sig_type=std_logic lab=nlx}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l97 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=ML4
W=0.84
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
C {devices/lab_pin.sym} 1420 270 0 1 {name=l99 sig_type=std_logic lab=nlx}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l101 sig_type=std_logic lab=en_d2}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MI8P
W=0.84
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
C {devices/lab_pin.sym} 1820 30 0 1 {name=l103 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l105 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MI8N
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
C {devices/lab_pin.sym} 1820 70 0 1 {name=l107 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l109 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -640 0 0 {name=p3 lab=enable}
C {devices/opin.sym} 40 -610 0 0 {name=p4 lab=wake}
C {devices/opin.sym} 40 -580 0 0 {name=p5 lab=wake_b}
C {devices/opin.sym} 40 -550 0 0 {name=p6 lab=link}
C {devices/opin.sym} 40 -520 0 0 {name=p7 lab=link_b}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=MI9P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l111 sig_type=std_logic lab=wake_b}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l113 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {wake_b for the pfet cuts in bias_gen} 2160 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -500 0 0 {name=MI9N
W=1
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
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l115 sig_type=std_logic lab=wake_b}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l117 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l118 sig_type=std_logic lab=vss}
T {W 8u / 4u: wake drives about 0.7 pF of switch gates} 1860 -620 0 0 0.2 0.2 {}
