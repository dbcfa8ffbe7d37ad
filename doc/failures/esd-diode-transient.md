# Transient drift from the pd2nw ESD diode

With sky130_fd_pr__diode_pd2nw_05v5 as the ESD diode from each pad to vdd, the eye bench at tt (schematic) settled to a dark output of +2.6 mV while the operating point at t = 0 gave -0.5 mV. The settled value moved with the integration method (-5.9 mV with gear) and with the tolerances, and a 20 ns run at reltol 1e-6 still ended 4.6 mV away from the operating point. The link bench saw 7 mV. A cg_input alone showed the same thing: the common-gate current fell 4 uA below the sink current in steady state, and removing the pd2nw diode made transient and operating point agree exactly. The kit's diode model behaves alike in every pd2nw variant in ngspice here.

The up diode is now the drain junction of a gate-tied pfet_01v8 (W 40u L 0.5u, gate, source and body at vdd), a usual thin-oxide clamp, whose junction is the BSIM4 one. Transient and operating point then agree to within 1e-12 V at the output.
