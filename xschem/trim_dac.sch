v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=vbdac}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=en_p[4:0]}
C {devices/ipin.sym} 40 -780 0 0 {name=p5 lab=en_n[4:0]}
C {devices/iopin.sym} 40 -750 0 0 {name=p6 lab=injp}
C {devices/iopin.sym} 40 -720 0 0 {name=p7 lab=injn}
T {unit sinks, 1 2 4 4 4} 240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -880 0 0 {name=MU0
W=1.5
L=4.5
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
C {devices/lab_pin.sym} 320 -910 0 1 {name=l1 sig_type=std_logic lab=segment[0]}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l3 sig_type=std_logic lab=unit_gate}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W 1.5u L 4.5u: about 4.4 uA at tt, the size of the two diode units
in trim_reference, so a unit copies half its output at every corner.
Against a W 2.5u L 3u diode, W 1u L 3u gave 3.6, 3.3 and 3.9 uA at tt,
ss and ff in the dac bench, where this size held within 3%.
Separate instances for independent mismatch draws} 390 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -770 0 0 {name=MU1A
W=1.5
L=4.5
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
C {devices/lab_pin.sym} 320 -800 0 1 {name=l5 sig_type=std_logic lab=segment[1]}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -770 0 0 {name=l7 sig_type=std_logic lab=unit_gate}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -660 0 0 {name=MU2[3:0]
W=1.5
L=4.5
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
C {devices/lab_pin.sym} 320 -690 0 1 {name=l9 sig_type=std_logic lab=segment[2]}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l11 sig_type=std_logic lab=unit_gate}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -550 0 0 {name=MU3[3:0]
W=1.5
L=4.5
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
C {devices/lab_pin.sym} 320 -580 0 1 {name=l13 sig_type=std_logic lab=segment[3]}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l15 sig_type=std_logic lab=unit_gate}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=MU4[3:0]
W=1.5
L=4.5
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
C {devices/lab_pin.sym} 320 -470 0 1 {name=l17 sig_type=std_logic lab=segment[4]}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l19 sig_type=std_logic lab=unit_gate}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l20 sig_type=std_logic lab=vss}
T {steering switches} 840 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -880 0 0 {name=MSP[4:0]
W=1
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
C {devices/lab_pin.sym} 920 -910 0 1 {name=l21 sig_type=std_logic lab=injp}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l22 sig_type=std_logic lab=segment[4:0]}
C {devices/lab_pin.sym} 880 -880 0 0 {name=l23 sig_type=std_logic lab=gate_p[4:0]}
C {devices/lab_pin.sym} 920 -880 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W 1u L 0.5u: an on switch passes drain ripple to its
segment as 1/(gm ro), and the segment capacitance then
draws it from one output only. L 0.15u gave 3.7 uA/V
at 300 MHz in the dac bench at tt. p and n switches are
identical, so the outputs match at code 0} 990 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -770 0 0 {name=MSN[4:0]
W=1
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
C {devices/lab_pin.sym} 920 -800 0 1 {name=l25 sig_type=std_logic lab=injn}
C {devices/lab_pin.sym} 920 -740 0 1 {name=l26 sig_type=std_logic lab=segment[4:0]}
C {devices/lab_pin.sym} 880 -770 0 0 {name=l27 sig_type=std_logic lab=gate_n[4:0]}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -660 0 0 {name=MSD[4:0]
W=1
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
C {devices/lab_pin.sym} 920 -690 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l30 sig_type=std_logic lab=segment[4:0]}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l31 sig_type=std_logic lab=gate_d[4:0]}
C {devices/lab_pin.sym} 920 -660 0 1 {name=l32 sig_type=std_logic lab=vss}
T {quiet gate supply} 1440 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -860 0 0 {name=RG
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -890 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=l34 sig_type=std_logic lab=vdd_filtered}
C {devices/lab_pin.sym} 1480 -860 0 0 {name=l35 sig_type=std_logic lab=vss}
T {52 kOhm and 1.6 pF, corner near 2 MHz.
With switch gates at vdd a steered segment source follows
supply ripple and draws jwC from one output only.
The steering gates run from this filtered rail, which
carries no static current, so the gates stay at dc vdd.} 1590 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -720 0 0 {name=CG
W=20
L=10
nf=2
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
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -690 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -720 0 0 {name=l38 sig_type=std_logic lab=vdd_filtered}
C {devices/lab_pin.sym} 1520 -720 0 1 {name=l39 sig_type=std_logic lab=vss}
T {W 20u L 10u: MOS capacitor, 200 um2} 1590 -750 0 0 0.2 0.2 {}
T {unit gate filter} 1440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -540 0 0 {name=RB
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l40 sig_type=std_logic lab=vbdach}
C {devices/lab_pin.sym} 1500 -510 0 1 {name=l41 sig_type=std_logic lab=unit_gate}
C {devices/lab_pin.sym} 1480 -540 0 0 {name=l42 sig_type=std_logic lab=vss}
T {42 kOhm with 0.8 pF plus the unit gates, corner 3 to 4 MHz.
At code 15 every unit drives one output, so ripple
coupled onto vbdac inside trim_reference would appear
differentially. No dc current flows in RB.} 1590 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=CB
W=10
L=10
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
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l45 sig_type=std_logic lab=unit_gate}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W 10u L 10u: MOS capacitor, 100 um2} 1590 -430 0 0 0.2 0.2 {}
T {steering logic, filtered rail} 240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=MIP1P[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l47 sig_type=std_logic lab=vdd_filtered}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l48 sig_type=std_logic lab=en_p_b[4:0]}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l49 sig_type=std_logic lab=en_p[4:0]}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l50 sig_type=std_logic lab=vdd_filtered}
T {W 1u / 0.5u L 0.5u: static gates.
L 0.15u leaked 0.4 uA at ff, 85 C,
a 21 mV drop across RG} 390 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -130 0 0 {name=MIP1N[4:0]
W=0.5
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
C {devices/lab_pin.sym} 320 -160 0 1 {name=l51 sig_type=std_logic lab=en_p_b[4:0]}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l53 sig_type=std_logic lab=en_p[4:0]}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MIP2P[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l55 sig_type=std_logic lab=stp[4:0]}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l56 sig_type=std_logic lab=gate_p[4:0]}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l57 sig_type=std_logic lab=en_p_b[4:0]}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l58 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/nfet_01v8.sym} 600 -130 0 0 {name=MIP2N[4:0]
W=0.5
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
C {devices/lab_pin.sym} 620 -160 0 1 {name=l59 sig_type=std_logic lab=gate_p[4:0]}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l61 sig_type=std_logic lab=en_p_b[4:0]}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=MIN1P[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l63 sig_type=std_logic lab=vdd_filtered}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l64 sig_type=std_logic lab=en_n_b[4:0]}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l65 sig_type=std_logic lab=en_n[4:0]}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l66 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=MIN1N[4:0]
W=0.5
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
C {devices/lab_pin.sym} 920 -160 0 1 {name=l67 sig_type=std_logic lab=en_n_b[4:0]}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l69 sig_type=std_logic lab=en_n[4:0]}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=MIN2P[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l71 sig_type=std_logic lab=stn[4:0]}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l72 sig_type=std_logic lab=gate_n[4:0]}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l73 sig_type=std_logic lab=en_n_b[4:0]}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l74 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -130 0 0 {name=MIN2N[4:0]
W=0.5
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
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l75 sig_type=std_logic lab=gate_n[4:0]}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l77 sig_type=std_logic lab=en_n_b[4:0]}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l78 sig_type=std_logic lab=vss}
T {dump select} 1440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -240 0 0 {name=MDP1[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l79 sig_type=std_logic lab=dstk[4:0]}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l80 sig_type=std_logic lab=dump_stack[4:0]}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l81 sig_type=std_logic lab=en_p[4:0]}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l82 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -130 0 0 {name=MDP2[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l83 sig_type=std_logic lab=dump_stack[4:0]}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l84 sig_type=std_logic lab=gate_d[4:0]}
C {devices/lab_pin.sym} 1480 -130 0 0 {name=l85 sig_type=std_logic lab=en_n[4:0]}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l86 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -240 0 0 {name=MDN1[4:0]
W=0.5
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
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l87 sig_type=std_logic lab=gate_d[4:0]}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l89 sig_type=std_logic lab=en_p[4:0]}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -130 0 0 {name=MDN2[4:0]
W=0.5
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
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l91 sig_type=std_logic lab=gate_d[4:0]}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l93 sig_type=std_logic lab=en_n[4:0]}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MIP3P[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 620 130 0 1 {name=l95 sig_type=std_logic lab=stp[4:0]}
C {devices/lab_pin.sym} 620 70 0 1 {name=l96 sig_type=std_logic lab=vdd_filtered}
C {devices/lab_pin.sym} 580 100 0 0 {name=l97 sig_type=std_logic lab=sleep_f}
C {devices/lab_pin.sym} 620 100 0 1 {name=l98 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MIP3N[4:0]
W=0.5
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
C {devices/lab_pin.sym} 620 220 0 1 {name=l99 sig_type=std_logic lab=gate_p[4:0]}
C {devices/lab_pin.sym} 620 280 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l101 sig_type=std_logic lab=sleep_f}
C {devices/lab_pin.sym} 620 250 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MIN3P[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 1220 130 0 1 {name=l103 sig_type=std_logic lab=stn[4:0]}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l104 sig_type=std_logic lab=vdd_filtered}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l105 sig_type=std_logic lab=sleep_f}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l106 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MIN3N[4:0]
W=0.5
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
C {devices/lab_pin.sym} 1220 220 0 1 {name=l107 sig_type=std_logic lab=gate_n[4:0]}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l109 sig_type=std_logic lab=sleep_f}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MDP3[4:0]
W=1
L=0.5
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
C {devices/lab_pin.sym} 1520 130 0 1 {name=l111 sig_type=std_logic lab=dstk[4:0]}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l112 sig_type=std_logic lab=vdd_filtered}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l113 sig_type=std_logic lab=sleep_f}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l114 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MDN3[4:0]
W=0.5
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
C {devices/lab_pin.sym} 1820 70 0 1 {name=l115 sig_type=std_logic lab=gate_d[4:0]}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l117 sig_type=std_logic lab=sleep_f}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l118 sig_type=std_logic lab=vss}
T {sleep input of each gate: asleep every steering switch is off, so the units stop with no current drawn from either output} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MSLP
W=1
L=0.5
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
C {devices/lab_pin.sym} 320 530 0 1 {name=l119 sig_type=std_logic lab=sleep_f}
C {devices/lab_pin.sym} 320 470 0 1 {name=l120 sig_type=std_logic lab=vdd_filtered}
C {devices/lab_pin.sym} 280 500 0 0 {name=l121 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 320 500 0 1 {name=l122 sig_type=std_logic lab=vdd_filtered}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MSLN
W=0.5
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
C {devices/lab_pin.sym} 320 620 0 1 {name=l123 sig_type=std_logic lab=sleep_f}
C {devices/lab_pin.sym} 320 680 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 650 0 0 {name=l125 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 320 650 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wake onto the filtered rail} 360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=MHUN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l127 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l128 sig_type=std_logic lab=vbdach}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l129 sig_type=std_logic lab=link}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 650 0 0 {name=MHUP
W=1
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
C {devices/lab_pin.sym} 1520 680 0 1 {name=l131 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l132 sig_type=std_logic lab=vbdach}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l133 sig_type=std_logic lab=link_b}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {unit gate hold: while link is low the units' gate charge stays on unit_gate and returns at the wake;
lvt, because at ss, -40 C neither plain device turns on well with the line near 0.9 V} 1560 490 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -690 0 0 {name=p8 lab=wake}
C {devices/ipin.sym} 40 -660 0 0 {name=p9 lab=link}
C {devices/ipin.sym} 40 -630 0 0 {name=p10 lab=link_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=MU1B
W=1.5
L=4.5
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
C {devices/lab_pin.sym} 320 -710 0 1 {name=l135 sig_type=std_logic lab=segment[1]}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l137 sig_type=std_logic lab=unit_gate}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l138 sig_type=std_logic lab=vss}
T {MU1A and MU1B: segment 1, named apart so that a bench can read one steered unit} 360 -700 0 0 0.2 0.2 {}
