* frontend_core: signal and replica input stages, replica MIM, load rail filter, gain stage

.subckt frontend_core vdd vss pad_in pad_rep vpd gp gn vbcg vbsink vbtail vcmref vclamp wake link link_b
xsig vdd vss pad_in a vbcg vbsink vload vclamp wake cg_input
xrep vdd vss pad_rep b vbcg vbsink vload vclamp wake cg_input

* stands in for the photodiode capacitance on the replica side; with the 14 fF of its drawn plate
* wiring it is 0.30 pF at tt, 0.34 pF at ss and 0.26 pF at ff
xcrep pad_rep vpd sky130_fd_pr__cap_mim_m3_1 W=11.8 L=11.8 MF=1 m=1

* both R_L hang from one rail filtered near 160 MHz, so a and b, and the pads behind them, carry
* less of the supply ripple that unequal pad capacitances and the gain stage's mismatch turn into
* a differential output; one half of each part per side of the axis
xrfsig vload vdd vss sky130_fd_pr__res_high_po_5p73 W=5.73 L=2.24 mult=1 m=1
xrfrep vload vdd vss sky130_fd_pr__res_high_po_5p73 W=5.73 L=2.24 mult=1 m=1
xcfsig vss vload vss vss sky130_fd_pr__nfet_01v8 L=10 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
xcfrep vss vload vss vss sky130_fd_pr__nfet_01v8 L=10 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1

xgain vdd vss a b gp gn vbtail vcmref cmfb cmfb wake link link_b gain_stage
.ends frontend_core
