v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Banba current-mode bandgap: each branch carries VBE/R1 + dVBE/R0.
The unit is flat from -40 to 85 C, as I_sink is, so the correction I_unit R_D
moves with R as the dominant offset I_sink dR_L does, and it goes as 1/R
over the resistor corners, so I_unit R_D and the output step hold.} 240 -1120 0 0 0.25 0.25 {}
T {lvt W 7.5u (3 x 2.5u) L 4u, 6.5 uA at tt, half the
first reference's, for the sleep current.
Drains near VBE as MP3's is near vbdac,
so supply moves all three mirrors alike} 360 -940 0 0 0.2 0.2 {}
T {as MP1} 700 -940 0 0 0.2 0.2 {}
T {4 of the MP1 units, 8.6 uA at tt
into the two diode units} 1040 -940 0 0 0.2 0.2 {}
T {one vertical pnp, the centre
of a 3 x 3 array with Q2} 360 -660 0 0 0.2 0.2 {}
T {eight around Q1: dVBE about 57 mV
with the extra R1B share} 700 -660 0 0 0.2 0.2 {}
T {W 2.85u L 145.1u, 16.8k: PTAT share. Set so the unit is
within 1.3% from -40 to 85 C (4.30 uA at tt;
the bow of VBE leaves both ends low)} 700 -440 0 0 0.2 0.2 {}
T {R1A0 to R1A9: 10 x (W 2.85u L 225.3u), 258k from a: the VBE share.
R_D's width and model, so the unit goes as 1/R_D over the resistor
corners; long pieces keep the end resistance under 1%.
At half current VBE is Ut ln 2 lower: R1 is 1% over twice
the full-current length and R0 2% under, so the unit and
its drift over temperature stay those of the full current} 1380 -720 0 0 0.2 0.2 {}
T {R1B0 to R1B8: 9 of the same, 233k from b. With the pnps off,
b then sits 10% below a, so the amplifier drives the current up
from any weak state; the two sides match only at the design point} 1380 -460 0 0 0.2 0.2 {}
T {two DAC units (W 1.5u L 4.5u) as the vbdac diode,
so a unit carries half of MP3 at every corner} 1040 -680 0 0 0.2 0.2 {}
T {wire load estimate} 1040 -440 0 0 0.2 0.2 {}
T {lvt W 2.5u L 8u at half the tail: the current
density of the MP1 units, so loop_out sits at the
level the mirrors need and the offset stays small} 360 -180 0 0 0.2 0.2 {}
T {as ML1} 700 -180 0 0 0.2 0.2 {}
T {lvt W 16u L 2u: inputs at VBE, 0.61 to 0.83 V;
32 um2 for about 1 mV of offset, 0.9% of the unit.
b on the diode side: loop_out rises as b rises above a} 360 80 0 0 0.2 0.2 {}
T {as MA1} 700 80 0 0 0.2 0.2 {}
T {W 1.5u L 9u, half a DAC unit on vbdac: the amplifier's
2 uA tail. A whole unit outran ML1 and ML2 once MP3
had 4 units, and held a second state with the mirrors
fully on (vbdac 1.31 V at ss, unit 21 uA)} 530 340 0 0 0.2 0.2 {}
T {lvt W 20u L 10u MOS capacitor, about 1.7 pF to vdd:
the dominant pole (unity 0.7 to 1.5 MHz, 69 deg or more),
and above the loop's band the mirror gates follow vdd,
so the unit moves about 2.5% per volt of supply} 1040 80 0 0 0.2 0.2 {}
T {W 0.42u L 4u: weak pull-up of x,
nearly off once vbdac is up} 1440 -180 0 0 0.2 0.2 {}
T {W 1u L 1u: pulls x low once a is above an nfet
threshold, where the amplifier works and the
pnps conduct} 1440 80 0 0 0.2 0.2 {}
T {W 1u L 1u: start-up kick, pulls the
mirror gates down while x is high} 1440 340 0 0 0.2 0.2 {}
T {loop_out and loop_in are joined at the level above,
so the refloop bench can open the loop there} 40 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -880 0 0 {name=MP1
W=7.5
L=4
nf=3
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
C {devices/lab_pin.sym} 320 -910 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l3 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -880 0 0 {name=MP2
W=7.5
L=4
nf=3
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
C {devices/lab_pin.sym} 660 -910 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -850 0 1 {name=l6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 620 -880 0 0 {name=l7 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 660 -880 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -880 0 0 {name=MP3
W=10
L=4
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
C {devices/lab_pin.sym} 1000 -910 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -850 0 1 {name=l10 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 960 -880 0 0 {name=l11 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 1000 -880 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} 300 -620 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 640 -620 0 0 {name=Q2[7:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -650 0 1 {name=l16 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -590 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 -420 0 0 {name=R0
W=2.85
L=145.1
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -450 0 1 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 640 -390 0 1 {name=l20 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -620 0 0 {name=R1A0
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -650 0 1 {name=l22 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1380 -590 0 1 {name=l23 sig_type=std_logic lab=r1a_1}
C {devices/lab_pin.sym} 1360 -620 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 -620 0 0 {name=R1A1
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 -650 0 1 {name=l25 sig_type=std_logic lab=r1a_1}
C {devices/lab_pin.sym} 1480 -590 0 1 {name=l26 sig_type=std_logic lab=r1a_2}
C {devices/lab_pin.sym} 1460 -620 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1580 -620 0 0 {name=R1A2
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1580 -650 0 1 {name=l28 sig_type=std_logic lab=r1a_2}
C {devices/lab_pin.sym} 1580 -590 0 1 {name=l29 sig_type=std_logic lab=r1a_3}
C {devices/lab_pin.sym} 1560 -620 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -620 0 0 {name=R1A3
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -650 0 1 {name=l31 sig_type=std_logic lab=r1a_3}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l32 sig_type=std_logic lab=r1a_4}
C {devices/lab_pin.sym} 1660 -620 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1780 -620 0 0 {name=R1A4
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 -650 0 1 {name=l34 sig_type=std_logic lab=r1a_4}
C {devices/lab_pin.sym} 1780 -590 0 1 {name=l35 sig_type=std_logic lab=r1a_5}
C {devices/lab_pin.sym} 1760 -620 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 -620 0 0 {name=R1A5
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 -650 0 1 {name=l37 sig_type=std_logic lab=r1a_5}
C {devices/lab_pin.sym} 1880 -590 0 1 {name=l38 sig_type=std_logic lab=r1a_6}
C {devices/lab_pin.sym} 1860 -620 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -620 0 0 {name=R1A6
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1980 -650 0 1 {name=l40 sig_type=std_logic lab=r1a_6}
C {devices/lab_pin.sym} 1980 -590 0 1 {name=l41 sig_type=std_logic lab=r1a_7}
C {devices/lab_pin.sym} 1960 -620 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2080 -620 0 0 {name=R1A7
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 -650 0 1 {name=l43 sig_type=std_logic lab=r1a_7}
C {devices/lab_pin.sym} 2080 -590 0 1 {name=l44 sig_type=std_logic lab=r1a_8}
C {devices/lab_pin.sym} 2060 -620 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2180 -620 0 0 {name=R1A8
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -650 0 1 {name=l46 sig_type=std_logic lab=r1a_8}
C {devices/lab_pin.sym} 2180 -590 0 1 {name=l47 sig_type=std_logic lab=r1a_9}
C {devices/lab_pin.sym} 2160 -620 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 -620 0 0 {name=R1A9
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2280 -650 0 1 {name=l49 sig_type=std_logic lab=r1a_9}
C {devices/lab_pin.sym} 2280 -590 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 -620 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -360 0 0 {name=R1B0
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -390 0 1 {name=l52 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1380 -330 0 1 {name=l53 sig_type=std_logic lab=r1b_1}
C {devices/lab_pin.sym} 1360 -360 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 -360 0 0 {name=R1B1
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 -390 0 1 {name=l55 sig_type=std_logic lab=r1b_1}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l56 sig_type=std_logic lab=r1b_2}
C {devices/lab_pin.sym} 1460 -360 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1580 -360 0 0 {name=R1B2
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1580 -390 0 1 {name=l58 sig_type=std_logic lab=r1b_2}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=l59 sig_type=std_logic lab=r1b_3}
C {devices/lab_pin.sym} 1560 -360 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -360 0 0 {name=R1B3
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -390 0 1 {name=l61 sig_type=std_logic lab=r1b_3}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l62 sig_type=std_logic lab=r1b_4}
C {devices/lab_pin.sym} 1660 -360 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1780 -360 0 0 {name=R1B4
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 -390 0 1 {name=l64 sig_type=std_logic lab=r1b_4}
C {devices/lab_pin.sym} 1780 -330 0 1 {name=l65 sig_type=std_logic lab=r1b_5}
C {devices/lab_pin.sym} 1760 -360 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 -360 0 0 {name=R1B5
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 -390 0 1 {name=l67 sig_type=std_logic lab=r1b_5}
C {devices/lab_pin.sym} 1880 -330 0 1 {name=l68 sig_type=std_logic lab=r1b_6}
C {devices/lab_pin.sym} 1860 -360 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -360 0 0 {name=R1B6
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1980 -390 0 1 {name=l70 sig_type=std_logic lab=r1b_6}
C {devices/lab_pin.sym} 1980 -330 0 1 {name=l71 sig_type=std_logic lab=r1b_7}
C {devices/lab_pin.sym} 1960 -360 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2080 -360 0 0 {name=R1B7
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 -390 0 1 {name=l73 sig_type=std_logic lab=r1b_7}
C {devices/lab_pin.sym} 2080 -330 0 1 {name=l74 sig_type=std_logic lab=r1b_8}
C {devices/lab_pin.sym} 2060 -360 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2180 -360 0 0 {name=R1B8
W=2.85
L=225.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2180 -390 0 1 {name=l76 sig_type=std_logic lab=r1b_8}
C {devices/lab_pin.sym} 2180 -330 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 -360 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -620 0 0 {name=MD[1:0]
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
C {devices/lab_pin.sym} 1000 -650 0 1 {name=l79 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 1000 -590 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -620 0 0 {name=l81 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 1000 -620 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 -420 0 0 {name=CWD
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l83 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 980 -390 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=ML1
W=2.5
L=8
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l86 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l87 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -120 0 0 {name=ML2
W=2.5
L=8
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
C {devices/lab_pin.sym} 660 -150 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l90 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l91 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 140 0 0 {name=MA1
W=16
L=2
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
C {devices/lab_pin.sym} 320 110 0 1 {name=l93 sig_type=std_logic lab=ml}
C {devices/lab_pin.sym} 320 170 0 1 {name=l94 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 140 0 0 {name=l95 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 320 140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 140 0 0 {name=MA2
W=16
L=2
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
C {devices/lab_pin.sym} 660 110 0 1 {name=l97 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 660 170 0 1 {name=l98 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 140 0 0 {name=l99 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 660 140 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 470 400 0 0 {name=MT
W=1.5
L=9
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
C {devices/lab_pin.sym} 490 370 0 1 {name=l101 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 490 430 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 400 0 0 {name=l103 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 490 400 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 140 0 0 {name=MC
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 110 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 140 0 0 {name=l107 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 1000 140 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -120 0 0 {name=MSP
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
C {devices/lab_pin.sym} 1400 -150 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=l110 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1360 -120 0 0 {name=l111 sig_type=std_logic lab=vbdac}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 140 0 0 {name=MSN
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
C {devices/lab_pin.sym} 1400 110 0 1 {name=l113 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 140 0 0 {name=l115 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1400 140 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=MSK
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
C {devices/lab_pin.sym} 1400 370 0 1 {name=l117 sig_type=std_logic lab=loop_in}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l119 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1400 400 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -970 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 40 -940 0 0 {name=p3 lab=vbdac}
C {devices/opin.sym} 40 -910 0 0 {name=p4 lab=loop_out}
C {devices/ipin.sym} 40 -880 0 0 {name=p5 lab=loop_in}
