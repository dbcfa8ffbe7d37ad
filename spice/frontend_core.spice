* frontend_core: signal and replica input stages, replica MIM, gain stage

.subckt frontend_core vdd vss pad_in pad_rep vpd gp gn vbcg vbsink vbtail vcmref
xsig vdd vss pad_in a vbcg vbsink cg_input
xrep vdd vss pad_rep b vbcg vbsink cg_input

* stands in for the photodiode capacitance on the replica side; with the 14 fF of its drawn plate
* wiring it is 0.30 pF at tt, 0.34 pF at ss and 0.26 pF at ff
xcrep pad_rep vpd sky130_fd_pr__cap_mim_m3_1 W=11.8 L=11.8 MF=1 m=1

xgain vdd vss a b gp gn vbtail vcmref cmfb cmfb gain_stage
.ends frontend_core
