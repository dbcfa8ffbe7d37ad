dilvex datasheet
================

dilvex converts a photodiode current into a differential voltage for a 400 Mb/s limiting
amplifier. The signal photodiode and an on-chip 0.3 pF replica feed two identical common-gate
stages, whose outputs drive a resistively loaded differential pair with continuous-time
common-mode feedback and two source followers. Disturbances on the supply and on the shared bias
lines reach both halves alike and leave as common mode. A 5-bit DAC, fed by its own bandgap
reference, steers current out of one gain stage output to cancel the output offset, and a
production procedure sets its code.

The core (both input stages, the replica MIM and the gain stage with its CMFB) is drawn in Magic
and extracted with capacitance. Unless a figure says otherwise it comes from the sign-off run of
``signoff/dilvex.toml``, in which every macro bench simulates the extracted core and the
schematics of the other blocks (followers, bias, trim reference, DAC, and the decoder synthesised
to kit cells). The cmfb and startup benches use the schematic cells. Mismatch figures are the
worst of 20 fixed-seed samples.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - pad_in
     - input
     - photodiode anode, through the bond wire; sits near 0.67 V
   * - pad_rep
     - input
     - replica input, to an unbonded pad of the same cell beside the signal pad (see Application
       notes)
   * - vpd
     - supply
     - photodiode bias and the replica MIM's far plate, 1.8 V, kept clean
   * - outp, outn
     - output
     - differential output, common mode near 0.5 V, 150 fF load each
   * - iref
     - input
     - 10 uA reference current sunk by the macro
   * - trim[4:0]
     - input
     - two's complement trim code; -16 acts as -15

Light on pad_in makes outp - outn positive. A positive code lowers outp - outn.

Operating point at tt
---------------------

.. list-table::
   :header-rows: 1

   * - Node or branch
     - Value
   * - pad level
     - 0.67 V (0.66 V at ff, 0.56 V at worst over the crossings)
   * - input sink current
     - 0.62 mA each side, mirrored from iref, 0.25 V across its degeneration
   * - node a, b
     - 1.20 V
   * - gain stage tail
     - 0.6 mA from the beta multiplier (0.68 times at ss, 1.49 times at ff)
   * - gain stage output common mode
     - 1.42 V, vdd less 13/15 of the natural drop on R_D
   * - followers
     - 0.4 mA each
   * - trim reference
     - about 38 uA, DAC unit 4.30 uA
   * - supply current
     - 2.93 mA (5.28 mW)

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Specification
     - Netlist
   * - transimpedance at 10 MHz (dBOhm)
     - 72.5
     - 72.9
     - 71.5
     - at least 68
     - extracted core
   * - -3 dB bandwidth (MHz)
     - 450
     - 420
     - 489
     - at least 280
     - extracted core
   * - input noise, 1 kHz to 400 MHz (nA)
     - 243
     - 206
     - 278
     - at most 350 (stretch 250, missed at ff)
     - extracted core
   * - supply to differential output, worst sample (V/V)
     - 0.017
     - 0.039
     - 0.024
     - at most 0.05
     - extracted core
   * - offset after trim, worst sample (mV)
     - 2.59
     - 2.50
     - 2.95
     - at most 6
     - extracted core
   * - offset before trim, worst sample (mV)
     - 26.6
     - 26.2
     - 26.8
     - reported
     - extracted core
   * - PRBS7 eye opening over the settled swing (%)
     - 99.9
     - 99.8
     - 99.9
     - at least 50
     - extracted core
   * - power (mW)
     - 5.28
     - 4.06
     - 7.09
     - at most 12 at tt
     - extracted core
   * - bit errors, supply ramp to data
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - CMFB phase margin (deg)
     - 86.7
     - 87.9
     - 90.1
     - at least 45
     - schematic
   * - bias and reference start-up (us)
     - 0.45
     - 0.72
     - 0.41
     - at most 5
     - schematic
   * - trim step at code 0 (mV)
     - 4.30
     - 4.22
     - 4.29
     - 4.0 to 4.4 at tt, at most 5
     - extracted core
   * - trim range, each side of code 0 (mV)
     - 63.9
     - 62.3
     - 63.7
     - at least 60
     - extracted core
   * - trim reference phase margin (deg)
     - 76.8
     - 74.2
     - 79.2
     - at least 45
     - schematic

The supply figure is the worst of each sample at its trimmed code and at codes -15 and +15, with
vpd clean. With vpd tied to vdd, which the specification does not require, the same bench gives
up to 0.27 V/V at ss (gain_vpd_vv), because the replica MIM follows the capacitor corner and the
photodiode does not. The mean photocurrent shifts the output by about 19 to 22 mV (dc_shift_mv of
the link bench); the limiting amplifier's offset loop is expected to remove it.

.. image:: ac.png

.. image:: eye.png

Both plots are drawn by ``doc/plots.py`` (``make plots``) from the ac and eye benches of the same
netlists.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the ranges (``make
crossings``, configuration ``signoff/crossings/dilvex_crossings.toml``), with the extracted core.
The worst of each figure over the seven crossings, and where it falls:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Tz (dBOhm)
     - BW (MHz)
     - pad (V)
     - CMFB PM (deg)
     - start-up (us)
     - DAC LSB (uA)
     - range (mV)
     - step (mV)
   * - ss_hot
     - ss, 1.71 V, 85 C, high
     - 73.5
     - 357
     - 0.70
     - 88.0
     - 0.50
     - 3.73
     - 63.9
     - 4.31
   * - ff_hot_low
     - ff, 1.71 V, 85 C, low
     - 71.1
     - 476
     - 0.64
     - 91.2
     - 0.46
     - 4.94
     - 61.4
     - 4.14
   * - ff_cold
     - ff, 1.89 V, -40 C, low
     - 71.3
     - 541
     - 0.60
     - 86.2
     - 0.40
     - 5.01
     - 63.0
     - 4.26
   * - tt_rhigh
     - tt, 1.80 V, 27 C, high
     - 73.6
     - 399
     - 0.72
     - 87.7
     - 0.47
     - 3.78
     - 64.4
     - 4.34
   * - tt_rlow
     - tt, 1.80 V, 27 C, low
     - 71.1
     - 512
     - 0.61
     - 85.8
     - 0.44
     - 5.02
     - 63.1
     - 4.25
   * - ss_rlow
     - ss, 1.71 V, -40 C, low
     - 70.6
     - 538
     - 0.56
     - 85.5
     - 0.69
     - 5.00
     - 61.6
     - 4.16
   * - ff_rhigh
     - ff, 1.89 V, 85 C, high
     - 74.2
     - 378
     - 0.78
     - 92.8
     - 0.45
     - 3.75
     - 65.7
     - 4.42

Every row holds at every crossing. The DAC has no step off one unit anywhere and its full scale is
29.75 to 30.05 units; the trim reference's phase margin is 75.6 to 79.3 deg. The step window of
4.0 to 4.4 mV is a tt row; ``--corner`` applies it at every crossing, where ff_rhigh's 4.42 mV
lies outside it, so ``make crossings`` ends with that row marked missed. The step is at most
5 mV there, as the trim_step_max row requires.

Trim
----

The DAC has 15 units in segments of 1, 2, 4, 4 and 4, each steered to gp, gn or a dump at vdd.
The decoder turns the code into sign and magnitude and drives the two small segments in binary and
the three large ones as a thermometer. The unit comes from trim_reference, a current-mode bandgap
on the vertical pnp whose resistors are res_high_po of R_D's width and model, so the unit follows
1/R_D and the output step I_unit R_D holds over the resistor corners. The unit is flat over
temperature, as the input sink current is, so the correction tracks the dominant offset term
I_sink dR_L. The step is 4.14 to 4.42 mV over corners and crossings; the unit moves 2.3 to 2.6% a
volt of supply.

The procedure (``dilvex.trim.trim_offset``) measures the output offset at code 0 and at a probe
code of 8 on the side that corrects it, and rejects a step outside 3 to 6 mV a code, which a dead
or runaway reference gives. It then solves for the code, rounds and clamps it to -15 to 15, walks
to a better neighbour while there is one, and measures the final code again. It stops with an error
on a missing or non-finite measurement, on an offset beyond the range, and when the final offset
is above the caller's tolerance. The trim bench sets the code at 1.8 V and 27 C and holds it over
the corner's own supply and temperature and the four ends of the ranges. Over 60 samples the
pre-trim offset reached 26.8 mV and the held offset 2.95 mV; the bias ratio of the macro against
a design copy was 0.945 to 1.049.

From Python, with ``measure(code)`` returning the output offset in mV at that code::

    from dilvex.trim import trim_offset
    result = trim_offset(measure, tolerance=3.0)
    code = result.code

Layout
------

.. image:: layout.png

The core is drawn by ``layout/frontend_core.tcl`` (``make layout``), 228 um by 182 um, with the
kit's device generators and explicit wiring. The replica is the mirror image of the signal stage
about the vertical axis. The sinks, R_L and the degeneration resistors of the two input stages and
the gain pair are cross-coupled quads with dummies, whose reflection maps signal onto replica; R_D
alternate; the CMFB error pair and correction pfets are matched. Bias lines run along the axis,
the supply rails cross it, and guard rings surround the input stages. ``signoff/frontend_core.toml``
checks it (Magic's rules and the kit's KLayout deck, netgen LVS, extraction) and holds its
differential gain from pad_in at 10 MHz, loaded by the followers and biased by the bench at the
typical bias current, to at least 70 dBOhm (71.5 dBOhm at worst, at ff).

The symmetry bench reads the extracted netlist. The capacitances of the mirrored nets differ by
0.002 fF to vss and 0 to vdd at a and b, 0.03 and 0.015 fF at gp and gn, and 0.48 and 0.24 fF at
the two pins; the replica MIM's plate wiring adds 13.8 fF from pad_rep to vpd, and the MIM is
sized so that with it the replica is 0.30 pF at tt.

Application notes
-----------------

pad_rep must be wired to an unbonded pad of the same cell as the signal pad, placed beside it, by
a route of the same length and layers as pad_in's, so that both inputs carry the same pad, ESD and
route capacitance. The benches model each pad and route as 100 fF. With 20 fF more on pad_rep the
worst sample at ss gives 0.045 V/V of supply to output, and with 20 fF more on pad_in 0.032 V/V
(``make route-margin``), so the two routes must match within 20 fF.

vpd must be clean. Ripple on it reaches the output differentially, because the replica MIM
follows the capacitor corner while the photodiode does not (gain_vpd_vv of the psrr bench, up to
0.27 V/V at ss).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Notes
   * - cg_input
     - lvt common-gate device W 48 um L 0.25 um; sink W 150 um L 3 um in two halves with 418 Ohm
       degeneration; R_L 1.0 kOhm in two halves; ESD by a kit n-diode to vss and a gate-tied pfet
       to vdd
   * - gain_stage
     - lvt pair W 48 um L 0.35 um in halves, R_D 1.4 kOhm in two pieces, tail 30 units of the
       vbtail reference; CMFB by resistive sense, a 20 uA error amplifier and pfets of W 96 um
   * - sf_buffer
     - nfet follower W 24 um L 0.3 um, sink 0.4 mA
   * - bias_gen
     - beta multiplier (K 4, core at L 2 um) with start-up; degenerated iref mirror for the sinks;
       replica for vbcg; vcmref from a copy of I_b through 13 units of R_D
   * - trim_reference
     - current-mode bandgap, one pnp against eight, res_high_po W 2.85 um, start-up, vbdac diode
       of two DAC units
   * - trim_dac
     - 15 separate units W 1.5 um L 4.5 um, switches W 1 um L 0.5 um, steering gates on a filtered
       rail
   * - trim_decoder
     - sky130_fd_sc_hd cells after synthesis

Departures from the plan: gain_stage has two more ports, cmfb_out and cmfb_in, and trim_reference
two, loop_out and loop_in, each pair joined at the level above so that a bench can open the loop.
bias_gen no longer has a vbdac port. The up ESD device is a gate-tied pfet, because the kit's
pd2nw diode model drifts in ngspice transients. The sinks are degenerated, which the plan did not
have, to meet the noise row.

Not done yet
------------

The model of errors and noise with its long-PRBS estimates, the decoder's OpenROAD flow, and the
planted faults in the model and in the logic are not built; ``signoff/pending`` lists them. The
noise stretch row (250 nA) is missed at ff (278 nA).
