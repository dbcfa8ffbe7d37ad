dilvex datasheet
================

dilvex converts a photodiode current into a differential voltage for a 400 Mb/s limiting
amplifier. The signal photodiode and an on-chip 0.3 pF replica feed two identical common-gate
stages, whose outputs drive a resistively loaded differential pair with continuous-time
common-mode feedback and two source followers. Disturbances on the supply and on the shared bias
lines reach both halves alike and leave as common mode. A 5-bit DAC steers current out of one gain
stage output to cancel the output offset, and a production procedure sets its code.

Every figure here comes from the sign-off run of ``signoff/dilvex.toml`` on schematic netlists.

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
     - photodiode anode, through the bond wire; sits near 0.66 V
   * - vpd
     - supply
     - photodiode bias and the replica MIM's far plate, 1.8 V, kept clean
   * - outp, outn
     - output
     - differential output, common mode near 0.50 V, 150 fF load each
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
     - 0.67 V (0.66 V worst, at ff)
   * - input sink current
     - 0.62 mA each side, 0.25 V across its degeneration
   * - node a, b
     - 1.20 V
   * - gain stage tail
     - 0.6 mA from the beta multiplier (0.68 times at ss, 1.45 times at ff)
   * - gain stage output common mode
     - 1.43 V, vdd less 13/15 of the natural drop on R_D
   * - followers
     - 0.4 mA each
   * - supply current
     - 2.79 mA (5.0 mW)

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Specification
   * - transimpedance at 10 MHz (dBOhm)
     - 72.2
     - 72.9
     - 71.0
     - at least 68
   * - -3 dB bandwidth (MHz)
     - 394
     - 367
     - 429
     - at least 280
   * - input noise, 1 kHz to 400 MHz (nA)
     - 236
     - 199
     - 271
     - at most 350 (stretch 250)
   * - supply to differential output, worst of 20 samples (V/V)
     - 0.020
     - 0.040
     - 0.027
     - at most 0.05
   * - offset after trim, worst of 20 samples (mV)
     - 2.59
     - 2.67
     - 2.45
     - at most 6
   * - CMFB phase margin (deg)
     - 86.8
     - 87.7
     - 90.5
     - at least 45
   * - bias start-up (us)
     - 0.08
     - 0.14
     - 0.07
     - at most 5

The supply figure is the worst of each sample at its trimmed code and at codes -15 and +15. With
vpd tied to vdd, which the specification does not require, the same bench gives up to 0.05 V/V at
tt and 0.25 V/V at ss, because the replica MIM follows the capacitor corner and the photodiode does
not. The eye opening over the settled swing is above 99% at every corner, and the macro starts from
a supply ramp and passes 64 bits with no error at every corner. The mean photocurrent shifts the
output by about 20 mV (dc_shift_mv of the link bench); the limiting amplifier's offset loop is
expected to remove it.

.. image:: ac.png

.. image:: eye.png

Both plots are drawn by ``doc/plots.py`` (``make plots``) from the sign-off run's ac and eye
benches.

Trim
----

The DAC has 15 units of about 4 uA in segments of 1, 2, 4, 4 and 4 units, each steered to gp, gn
or a dump at vdd. The decoder turns the code into sign and magnitude, drives the two small segments
in binary and the three large ones as a thermometer. The unit current mirrors iref, so the
output-referred LSB follows R_D: 4.0 mV at tt, 4.4 mV at ss and 3.5 mV at ff (from the trim bench's first two measurements), for a range of about +-60, +-67 and +-53 mV.

The procedure (``dilvex.trim.trim_offset``) measures the output offset at code 0 and at a probe
code of 8 on the side that corrects it, solves for the code, rounds and clamps it to -15 to 15,
walks to a better neighbour while there is one, and measures the final code again. It stops with
an error on a missing or non-finite measurement, on a DAC that does not move the offset, on an
offset beyond the range, and when the final offset is above the caller's tolerance. The trim
bench sets the code at 1.8 V and 27 C and holds it over the corner's own supply and temperature
and the four ends of the ranges. Over 60 samples the pre-trim offset reached 30 mV and the held
offset 2.7 mV.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Notes
   * - cg_input
     - lvt common-gate device W 30 um L 0.15 um; sink W 150 um L 3 um with 418 Ohm degeneration;
       R_L 1.0 kOhm; ESD by a kit n-diode to vss and a gate-tied pfet to vdd; 100 fF estimated pad
   * - gain_stage
     - lvt pair W 64 um L 0.5 um, R_D 1.4 kOhm, tail 30 times the vbtail reference; CMFB by
       resistive sense, a 20 uA error amplifier and pfets of W 96 um into the loads
   * - sf_buffer
     - nfet follower W 24 um L 0.3 um, sink 0.4 mA
   * - bias_gen
     - beta multiplier (K 4, R_S 4.7 kOhm) with start-up; degenerated iref mirror for the sinks;
       cascoded pfet feed for vbdac; replica for vbcg; vcmref from a copy of I_b through 13 units of
       R_D
   * - trim_dac
     - 15 separate units W 1.5 um L 4.5 um, switches W 1 um L 0.5 um, steering gates on a filtered
       rail
   * - trim_decoder
     - 16 sky130_fd_sc_hd cells of 11 kinds after synthesis

Departures from the plan: gain_stage has two more ports, cmfb_out and cmfb_in, joined in
frontend_core, so that the cmfb bench can open the loop there. The up ESD device is a gate-tied
pfet, because the kit's pd2nw diode model drifts in ngspice transients. The sinks are degenerated,
which the plan did not have, to meet the noise row.

Not done yet
------------

The core layout and its extraction, the model of errors and noise, the decoder's OpenROAD flow and
three of the four planted faults are not built; ``signoff/pending`` lists them. The crossings of the
ranges were run on the oppoint bench only (ss at 85 C, ff at 1.71 V, ff at -40 C; ``make
crossings``), where the lowest pad level was 0.61 V; tt devices with high and low passives were not
run.
