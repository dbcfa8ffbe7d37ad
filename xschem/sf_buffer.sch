v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 24u L 0.3u: 0.4 mA at gm/Id near 10,
small Cgs on the gain stage output} 250 -340 0 0 0.2 0.2 {}
T {W 80u L 1u: 20x the vbsf reference
in 4u fingers, Vdsat under 0.25 V} 250 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1
W=24
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M2
W=80
L=1
nf=20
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l6 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l8 sig_type=std_logic lab=ssw}
C {devices/iopin.sym} 40 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -310 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -280 0 0 {name=p3 lab=in}
C {devices/opin.sym} 40 -250 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 40 -220 0 0 {name=p5 lab=vbsf}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=ssw}
C {devices/lab_pin.sym} 220 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=wake}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sink switch: W 40u, 4 mV at 0.4 mA} 260 -10 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -190 0 0 {name=p6 lab=wake}
