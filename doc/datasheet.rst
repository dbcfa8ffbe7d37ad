dilvex datasheet
================

dilvex converts a photodiode current into a differential voltage for a 400 Mb/s limiting
amplifier. The signal photodiode and an on-chip 0.3 pF replica feed two identical common-gate
stages, whose outputs drive a resistively loaded differential pair with continuous-time
common-mode feedback and two source followers. Disturbances on the supply and on the shared bias
lines reach both halves alike and leave as common mode. Both load resistors hang from one rail
filtered from the supply, and a clamp on each pad holds an overloaded input near 1.1 V so that the
first bit after an overload reads right. A 5-bit DAC, fed by its own bandgap
reference, steers current out of one gain stage output to cancel the output offset, and a
production procedure sets its code.

The core (both input stages with their clamps, the replica MIM, the load rail filter and the gain
stage with its CMFB) is drawn in Magic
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
   * - enable
     - input
     - 1.8 V CMOS, high to receive; tied high for the continuous mode, low to sleep (see
       sleep_control in Blocks)

Light on pad_in makes outp - outn positive. A positive code lowers outp - outn.

Operating point at tt
---------------------

.. list-table::
   :header-rows: 1

   * - Node or branch
     - Value
   * - pad level
     - 0.67 V (0.64 V at ff, 0.58 V at worst over the crossings)
   * - input sink current
     - 0.30 mA each side, mirrored from iref, 0.25 V across its 836 Ohm degeneration
   * - load rail vload
     - 1.74 V, 59 mV below vdd across 100 Ohm
   * - node a, b
     - 1.20 V, R_L 1.8 kOhm below vload
   * - pad clamps
     - off, 0.5 uA each (2.9 uA at ff, 85 C), conducting from about 0.1 V above the pad level
   * - gain stage tail
     - 0.6 mA from the beta multiplier (0.68 times at ss, 1.49 times at ff)
   * - gain stage output common mode
     - 1.42 V, vdd less 13/15 of the natural drop on R_D
   * - followers
     - 0.4 mA each
   * - trim reference
     - about 38 uA, DAC unit 4.30 uA
   * - supply current
     - 2.34 mA (4.22 mW)

Electrical characteristics
--------------------------

Minimum and maximum are taken over the corners tt, ss and ff and, where the run column names
``make crossings``, over the seven crossings of the ranges as well (tabled below). Typical is tt.
A mismatch figure is the worst of 20 fixed-seed samples at each corner. The run column names the
bench of ``signoff run signoff/dilvex.toml``; the source column says whether a figure comes from
the extracted core, from schematics alone, or from the model. A figure marked as an estimate is
not a simulation of the transistors alone and gates no row.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 16 16 14

   * - Figure
     - Min
     - Typ
     - Max
     - Specification
     - Run
     - Source
   * - transimpedance at 10 MHz (dBOhm)
     - 73.2
     - 75.2
     - 76.9
     - at least 68
     - ac; make crossings
     - extracted core
   * - -3 dB bandwidth (MHz)
     - 346
     - 433
     - 521
     - at least 280
     - ac; make crossings
     - extracted core
   * - input noise, 1 kHz to 400 MHz (nA rms)
     - 150
     - 178
     - 205
     - at most 350 (stretch and own row 250)
     - noise; make crossings
     - extracted core
   * - supply to differential output, 1 to 300 MHz (V/V)
     -
     - 0.012
     - 0.022
     - at most 0.05
     - psrr, 20 samples
     - extracted core
   * - supply to differential output, 60 samples of another draw (V/V)
     -
     -
     - 0.027
     - at most 0.05 (make yield aims at 0.045)
     - make yield, ss and ff
     - extracted core
   * - offset after trim, held over supply and temperature (mV)
     -
     - 3.24
     - 3.24
     - at most 6
     - trim, 20 samples
     - extracted core
   * - offset before trim (mV)
     -
     - 20.2
     - 21.5
     - reported
     - trim, 20 samples
     - extracted core
   * - offset before trim, one sigma (mV)
     - 9.42
     - 9.90
     - 10.07
     - reported
     - model
     - model
   * - PRBS7 eye opening, noiseless (% of swing)
     - 99.8
     - 99.9
     - 99.9
     - at least 50
     - eye
     - extracted core
   * - PRBS7 eye opening with input noise, estimate (% of swing)
     - 90.8
     - 91.9
     - 92.9
     - stretch, at least 50
     - eye_noise
     - extracted core, injected noise
   * - sensitivity at a BER of 1e-12, PRBS31, estimate (uA peak to peak)
     - 2.11
     - 2.50
     - 2.88
     - none
     - model
     - model
   * - bit errors after a 1 mA overload burst
     - 0
     - 0
     - 0
     - own row, 0
     - overload; make crossings
     - extracted core
   * - margin of the first bit after the burst (mV)
     - 8.5
     - 22.1
     -
     - reported
     - overload; make crossings
     - extracted core
   * - power (mW)
     - 3.06
     - 4.22
     - 5.96
     - at most 12 at tt
     - power; oppoint
     - extracted core
   * - bit errors, supply ramp to data
     - 0
     - 0
     - 0
     - 0
     - link
     - extracted core
   * - output shift by the mean photocurrent (mV)
     - 24.0
     - 28.7
     - 31.7
     - reported
     - link
     - extracted core
   * - CMFB phase margin (deg)
     - 85.9
     - 87.2
     - 93.9
     - at least 45
     - cmfb; make crossings
     - schematic
   * - bias and reference start-up (us)
     - 0.39
     - 0.46
     - 0.72
     - at most 5
     - startup; make crossings
     - schematic
   * - pad level (V)
     - 0.58
     - 0.67
     -
     - at least 0.48
     - oppoint; make crossings
     - extracted core
   * - trim step at code 0 (mV)
     - 4.20
     - 4.37
     - 4.48
     - 4.0 to 4.4 at tt, at most 5
     - range; make crossings
     - extracted core
   * - trim range, each side of code 0 (mV)
     - 62.4
     - 64.8
     - 66.6
     - at least 60
     - range; make crossings
     - extracted core
   * - DAC unit current (uA)
     - 3.73
     - 4.29
     - 5.02
     - 3.5 to 5.3
     - dac; make crossings
     - schematic
   * - trim reference phase margin (deg)
     - 74.2
     - 76.8
     - 79.3
     - at least 45
     - refloop; make crossings
     - schematic
   * - model bandwidth against the transistors (%)
     - 0.42
     - 0.95
     - 1.43
     - at most 10
     - model
     - model and extracted core
   * - decoder DRC violations after routing
     -
     - 0
     -
     - 0
     - flow
     - OpenROAD
   * - decoder worst slack, slow and fast corners, 5% derate (ns)
     - 0.323
     -
     - 0.890
     - at least 0
     - flow
     - OpenROAD

The supply figure is the worst of each sample at its trimmed code and at codes -15 and +15, with
vpd clean; most of it now comes from the full-scale codes (see Supply rejection). With vpd tied to
vdd, which the specification does not require, the same bench gives up to 0.37 V/V at ss
(gain_vpd_vv), because the replica MIM follows the capacitor corner and the photodiode does not.
The typical offset figures are the worst of the tt samples. The power's minimum and maximum are
from the oppoint bench's supply current at ss and ff. The noise meets the stretch limit of 250 nA
at every corner and crossing, and the project holds it there by a row of its own (noise_held).

.. image:: ac.png

.. image:: noise.png

.. image:: eye.png

.. image:: trim.png

The plots are drawn by ``doc/plots.py`` (``make plots``) from the runs of the last sign-off in
``build/signoff/dilvex/spec``: the ac, noise and model benches at the three corners, the eye and
eye_noise benches at tt, and the range bench, which sweeps every code without mismatch, at the
three corners.

Supply rejection
----------------

Supply ripple reaches the output along three paths. The pads ripple alike but carry unequal
capacitances, the photodiode's fixed 0.3 pF against the replica MIM, which follows the capacitor
corner, so the two input stages take different currents. Nodes a and b ripple alike, and the gain
stage's and R_L's mismatch turns that common mode into a difference. At full trim code the DAC
pulls gp and gn about 75 mV apart, the CMFB raises the correction pfets by half of it a side, and
their unequal currents turn the outputs' common-mode ripple into a difference near 50 MHz. Both
R_L therefore hang from vload, filtered from vdd by 100 Ohm and about 10 pF (a pole near
160 MHz), and vbcg reaches the common-gate gates through 100 kOhm into 1.8 pF. At 300 MHz, code 0
and no mismatch the pads then carry 8.7 to 13.7 mV/V and a and b 0.28 to 0.41 V/V; the output
carries 0.7 to 4.5 mV/V at code 0 and 6.9 to 12.8 mV/V at the full-scale codes over 1 to 300 MHz
(``make supply-paths``).

``make yield`` runs the psrr and trim benches at ss and ff on 60 samples of a draw that CI does not
use (seed 7). The worst supply rejection is 0.027 V/V at ss and 0.023 V/V at ff, the worst at the
trimmed code 0.015 V/V, and the worst offset after trim 3.68 mV with pre-trim offsets up to
32.9 mV. The design before the load rail filter gave 0.049 V/V at ss on the same draw.

Overload
--------

A burst of light far above the specified swing turns the common-gate device off, and the excess
photocurrent would charge the pad up to its ESD junction. Each pad has a pfet clamp to vss, drawn
alike on both pads, whose gate vclamp comes from a replica in bias_gen referred to the replica's own
pad level, so the clamp starts to conduct about 0.1 V above the pad and holds an overloaded pad near
1.1 V. When the burst ends the sink pulls the pad back from there. The overload bench runs 48 bits
of 10 uA PRBS7, from which it holds the decision threshold and phase, then 32 bits at 1 mA, then 64
bits of 10 uA PRBS7 sliced at the held threshold. The burst ends on the run of seven ones that
closes a PRBS7 period, and the bits after it open on its run of six zeros. The margin depends on how
a burst ends. No bit is read wrong at any corner or crossing; the first bit after the burst keeps
22.1 mV of margin at tt, 17.6 mV at ss, 21.0 mV at ff and 8.5 mV at ss, 85 C, 1.71 V, high passives,
the slowest crossing. In normal use the clamps leak 0.5 uA each at tt and 2.9 uA at ff, 85 C.

Model and estimates
-------------------

``dilvex.model`` describes the signal path as a chain of admittances and gains. The photodiode
and bond wire form a Norton source at the pad, whose admittance adds to the ring pad, the core's
pad capacitance and the sinks' and ESD conductance. The common-gate device is a two-port of
conductance G (gm + gmb + gds) and output conductance g_o into node a, which carries R_L, its
capacitance and the pair's gate-drain capacitance multiplied by 1 + A_d/2. The gain stage is A_d
with one pole, and each follower A_sf with the pole of its output conductance and 150 fF. The
transimpedance is then about R_L A_d A_sf at low frequency. Noise is the sum of the sinks, the
common-gate devices, R_L, the gain stage (pair, R_D and CMFB as one floating source), the
followers and the photodiode's series resistance, each shaped by the chain and integrated as the
noise bench does. Offset is the root sum of squares of the mismatch terms, with the kit's
mismatch coefficients. Supply rejection is the sum of the nominal paths (the pad ripple on the
two pads' admittances, and at full code the outputs' imbalance and the DAC's own ripple) and of
one normal draw per mismatch term (R_L, sinks, pair, R_D, correction pfets), each converted by
the gain stage at its operating point; the expected worst of 20 samples over the psrr bench's
codes and band comes from 1000 seeded draws of 20.

Every parameter comes from block runs at the corner, in the model bench: an operating point of
bias_gen and trim_reference gives the bias lines; small-signal runs of the extracted core,
loaded by the followers and the DAC, give G, g_o, the pad and node capacitances, R_L, A_d and its
pole; the follower's schematic into 150 fF gives A_sf and its output pole; .noise runs of the
schematic cg_input, gain_stage and sf_buffer give each group's noise density; and runs of the
extracted core with 1 V ac on vdd at codes 0, +15 and -15, with small dc offsets between a and b
and between gp and gn, give the ripple at the pads, at a and b and at the outputs and its
conversion per volt of imbalance. The same command then runs the macro's ac and noise benches and
the supply runs without mismatch on the transistors.

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - tt
     - ss
     - ff
   * - bandwidth, model / transistors (MHz)
     - 429 / 433
     - 398 / 404
     - 459 / 461
   * - bandwidth error (%)
     - 0.95
     - 1.43
     - 0.42
   * - transimpedance, model / transistors (dBOhm)
     - 75.22 / 75.22
     - 76.12 / 76.12
     - 73.66 / 73.66
   * - input noise, model / transistors (nA)
     - 177 / 178
     - 149 / 150
     - 205 / 205
   * - offset before trim, model (mV sigma)
     - 9.90
     - 10.07
     - 9.42
   * - supply rejection at the trimmed code, nominal, model / transistors (V/V)
     - 0.0008 / 0.0007
     - 0.0043 / 0.0045
     - 0.0045 / 0.0043
   * - supply rejection at full code, nominal, model / transistors (V/V)
     - 0.0070 / 0.0070
     - 0.0105 / 0.0098
     - 0.0125 / 0.0128
   * - supply rejection, mismatch sigma at full code, model (V/V)
     - 0.0040
     - 0.0063
     - 0.0033
   * - supply rejection, expected worst of 20 samples, model / psrr bench (V/V)
     - 0.0147 / 0.0124
     - 0.0222 / 0.0219
     - 0.0180 / 0.0149

At tt the model puts 99 nA of the input noise on each sink, 56 nA on each R_L, 49 nA on the gain
stage, 36 nA on each common-gate device and 21 nA on the followers. Of the 9.9 mV of offset, the
pair gives 8.1 mV, R_L 4.5 mV, the sinks 2.1 mV, R_D 2.1 mV and the followers 1.5 mV. Of the
supply rejection at ss, the worst case is code -15 near 47 MHz, where the nominal full-scale
imbalance gives 8.7 mV/V and the pad path 2.5 mV/V, and the largest mismatch sigmas are the pair
(4.0 mV/V), R_L (2.7 mV/V) and the correction pfets (2.6 mV/V).

The long-PRBS figures are estimates. From the model's pulse response, the worst intersymbol
interference over every 31-bit pattern that PRBS31 holds closes the noiseless eye to 99.82% at
tt (99.66% at ss, 99.90% at ff). With the output noise of 1 kHz to 400 MHz as a Gaussian of the
model's rms, the bit error ratio is 0.5 erfc(Q/sqrt 2) with Q the half opening over sigma, which
reaches 1e-12 at 2.50 uA peak to peak at tt, 2.11 at ss and 2.88 at ff.

.. image:: ber.png

The eye_noise bench measures the noisy eye on the transistors. It runs the macro's .noise at the
corner, divides the output density by |Z(f)|^2 to get the input density, and injects it as a
seeded current (400 tones from 1 to 400 MHz at 1 MHz spacing, fixed amplitudes and seeded
phases, from a 10 ps file source) beside the PRBS7 photocurrent. The transient then carries the
noise bench's output rms within 1.2%. Its opening over 254 bits is 91.9% at tt, 92.9% at ss and
90.8% at ff; the model predicts 90.7%, 92.0% and 89.4% for the same bits, from the noiseless
opening less twice sigma times the expected largest of the samples of each level. Noise below
1 MHz (0.08 mV rms at the output) and above 400 MHz is not injected.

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
     - noise (nA)
     - pad (V)
     - CMFB PM (deg)
     - start-up (us)
     - DAC LSB (uA)
     - range (mV)
     - step (mV)
     - overload margin (mV)
   * - ss_hot
     - ss, 1.71 V, 85 C, high
     - 76.2
     - 346
     - 182
     - 0.71
     - 89.8
     - 0.50
     - 3.73
     - 64.8
     - 4.37
     - 8.5
   * - ff_hot_low
     - ff, 1.71 V, 85 C, low
     - 73.2
     - 449
     - 204
     - 0.62
     - 92.5
     - 0.47
     - 4.94
     - 62.4
     - 4.20
     - 19.2
   * - ff_cold
     - ff, 1.89 V, -40 C, low
     - 74.1
     - 521
     - 165
     - 0.61
     - 86.6
     - 0.39
     - 5.01
     - 64.0
     - 4.32
     - 23.2
   * - tt_rhigh
     - tt, 1.80 V, 27 C, high
     - 76.5
     - 383
     - 169
     - 0.72
     - 88.3
     - 0.47
     - 3.78
     - 65.2
     - 4.40
     - 21.3
   * - tt_rlow
     - tt, 1.80 V, 27 C, low
     - 73.5
     - 492
     - 188
     - 0.62
     - 86.3
     - 0.45
     - 5.02
     - 64.0
     - 4.31
     - 20.2
   * - ss_rlow
     - ss, 1.71 V, -40 C, low
     - 73.3
     - 520
     - 167
     - 0.58
     - 85.9
     - 0.68
     - 5.00
     - 62.5
     - 4.22
     - 13.8
   * - ff_rhigh
     - ff, 1.89 V, 85 C, high
     - 76.9
     - 360
     - 183
     - 0.75
     - 93.9
     - 0.46
     - 3.75
     - 66.6
     - 4.48
     - 21.1

Every row holds at every crossing, the noise within 250 nA and the overload bench with no bit
error. The DAC has no step off one unit anywhere and its full scale is 29.75 to 30.05 units; the
trim reference's phase margin is 75.6 to 79.3 deg. The step window of 4.0 to 4.4 mV is a tt row;
``--corner`` applies it at every crossing, where ff_rhigh's 4.48 mV lies outside it, so ``make
crossings`` ends with that row marked missed. The step is at most 5 mV there, as the
trim_step_max row requires.

The eye, link, trim and power benches, which ``make crossings`` leaves out, were run once at the
seven crossings (``signoff sim signoff/crossings/dilvex_crossings.toml eye link trim power`` with
the crossings as corners). The eye opens at least 99.2% (ss_hot), the link reads no bit wrong, the
offset after trim is at most 3.32 mV over 20 samples a crossing (ff_rhigh) and the power at most
5.22 mW (ff_hot_low).

Trim
----

The DAC has 15 units in segments of 1, 2, 4, 4 and 4, each steered to gp, gn or a dump at vdd.
The decoder turns the code into sign and magnitude and drives the two small segments in binary and
the three large ones as a thermometer. The unit comes from trim_reference, a current-mode bandgap
on the vertical pnp whose resistors are res_high_po of R_D's width and model, so the unit follows
1/R_D and the output step I_unit R_D holds over the resistor corners. The unit is flat over
temperature, as the input sink current is, so the correction tracks the dominant offset term
I_sink dR_L. The step is 4.20 to 4.48 mV over corners and crossings; the unit moves 2.3 to 2.6% a
volt of supply.

The procedure (``dilvex.trim.trim_offset``) measures the output offset at code 0 and at a probe
code of 8 on the side that corrects it, and rejects a step outside 3 to 6 mV a code, which a dead
or runaway reference gives. It then solves for the code, rounds and clamps it to -15 to 15, walks
to a better neighbour while there is one, and measures the final code again. It stops with an error
on a missing or non-finite measurement, on an offset beyond the range, and when the final offset
is above the caller's tolerance. The trim bench sets the code at 1.8 V and 27 C and holds it over
the corner's own supply and temperature and the four ends of the ranges. Over 60 samples the
pre-trim offset reached 21.5 mV and the held offset 3.24 mV; the bias ratio of the macro against
a design copy was 0.920 to 1.048. On the 60 samples a corner of ``make yield`` the pre-trim offset
reached 32.9 mV and the held offset 3.68 mV.

The code is found once, in the dark, at 1.8 V and room temperature, and kept in the chip's fuses
or registers. With light on pad_in the mean photocurrent would be trimmed away as offset. From
Python, ``measure(code)`` puts the code on trim[4:0], waits for the output to settle and returns
outp - outn in mV::

    from dilvex.errors import TrimError
    from dilvex.trim import trim_offset

    def measure(code):
        tester.drive("trim", code & 0x1F)
        tester.wait(10e-6)
        return 1e3 * (tester.voltage("outp") - tester.voltage("outn"))

    try:
        result = trim_offset(measure, tolerance=3.0)
    except TrimError as error:
        reject(error)
    else:
        store(result.code)

``result.measurements`` holds every code and offset that the search measured. A part whose step
lies outside 3 to 6 mV a code, or whose offset needs more than the DAC range, raises
``TrimError`` and is rejected.

Trim decoder
------------

The decoder is synthesised from ``rtl/trim_decoder.sv`` to sky130_fd_sc_hd cells, simulated by its
self-checking Icarus bench over all 32 codes at RTL and gate level with a power-up test that fails
on any unknown output (logic bench, 0 failures), and placed and routed by the kit's stock
OpenROAD flow (``make flow``, settings in ``flow/``) on a 60 um square. The flow repairs its slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The SDC takes the code from a
register on a 50 MHz control clock (virtual, 20 ns), gives 6 ns to that register and its route
and 4 ns to the DAC's steering gates, with a buf_2 driving each input and 10 fF on each output,
and derates cell delays by 5% both ways. The flow bench times the routed design with its extracted
parasitics at one corner at a time: the worst slack is hold at both, 0.890 ns slow and 0.323 ns
fast (setup slack 7.85 ns slow and 9.28 ns fast), and the router leaves 0 DRC violations. Both
corners use the flow's one nominal extraction.

Layout
------

.. image:: layout.png

The core is drawn by ``layout/frontend_core.tcl`` (``make layout``), 148 um by 196 um, with the
kit's device generators and explicit wiring. The replica is the mirror image of the signal stage
about the vertical axis. The sinks, R_L and the degeneration resistors of the two input stages and
the gain pair are cross-coupled quads with dummies, whose reflection maps signal onto replica; R_D
alternate; the CMFB error pair and correction pfets are matched. The pad clamps sit beside the
ESD devices as mirror images, and each side holds one half of the load rail filter (a 200 Ohm
resistor and a 5 pF nfet capacitor) on the vload rail, which crosses the axis. Bias lines run
along the axis, vclamp on metal5 over vbcg and vbsink, the supply rails cross it, and guard rings
surround the input stages. ``signoff/frontend_core.toml``
checks it (Magic's rules and the kit's KLayout deck, netgen LVS, extraction) and holds its
differential gain from pad_in at 10 MHz, loaded by the followers and biased by the bench at the
typical bias current, to at least 70 dBOhm (74.0 dBOhm at worst, at ff).

The symmetry bench reads the extracted netlist. The capacitances of the mirrored nets differ by
0.004 fF to vss and 0 to vdd at a and b, 0.03 and 0.015 fF at gp and gn, and 0.48 and 0.24 fF at
the two pins; the replica MIM's plate wiring adds 13.8 fF from pad_rep to vpd, and the MIM is
sized so that with it the replica is 0.30 pF at tt.

Application notes
-----------------

pad_rep must be wired to an unbonded pad of the same cell as the signal pad, placed beside it, by
a route of the same length and layers as pad_in's, so that both inputs carry the same pad, ESD and
route capacitance. The benches model each pad and route as 100 fF. With 20 fF more on pad_rep the
worst of 20 samples at ss gives 0.023 V/V of supply to output, and with 20 fF more on pad_in
0.021 V/V (``make route-margin``), against 0.022 V/V with equal routes, so a route mismatch of
20 fF keeps the supply rejection well inside its limit.

vpd must be clean. Ripple on it reaches the output differentially, because the replica MIM
follows the capacitor corner while the photodiode does not (gain_vpd_vv of the psrr bench, up to
0.37 V/V at ss).

The mean photocurrent reaches only the signal side, so the output carries its shift of about
I_avg Z_T (24.0 to 31.7 mV for the 0 to 10 uA pattern, link bench). The limiting amplifier's
offset-cancellation loop must remove it, as in any DC-coupled receiver of this kind; the link
bench slices at the mean of the settled levels for that reason.

The output noise does not stop at 400 MHz. Between 400 MHz and 4 GHz the output carries 1.56 mV
rms at tt (1.36 at ss, 1.63 at ff, eye_noise bench), more than the 1.03 mV of the band to
400 MHz. The noisy eye and the sensitivity estimates hold for a limiting amplifier whose noise
bandwidth ends near 400 MHz; a wider one sees the rest.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Notes
   * - cg_input
     - lvt common-gate device W 48 um L 0.25 um at 0.3 mA; sink W 75 um L 3 um in two halves with
       836 Ohm degeneration, stopped asleep by a W 40 um switch below the degeneration; R_L
       1.8 kOhm in two halves from vload; ESD by a kit n-diode to vss and a gate-tied pfet to vdd;
       overload clamp pfet W 80 um L 0.15 um to vss through a W 40 um sleep switch
   * - gain_stage
     - lvt pair W 24 um L 0.35 um in halves, R_D 1.4 kOhm in two pieces, tail 30 units of the
       vbtail reference with a W 60 um sleep switch; CMFB by resistive sense, a 20 uA error
       amplifier with its own switch, and pfets of W 96 um whose gates are held asleep
   * - sf_buffer
     - nfet follower W 24 um L 0.3 um, sink 0.4 mA with a W 40 um sleep switch
   * - bias_gen
     - beta multiplier (K 4, core at L 4 um and half the current, awake in both modes) with
       start-up; degenerated iref mirror for the sinks; replica for vbcg, filtered by 100 kOhm into
       1.8 pF; replica for the clamps' vclamp, 0.1 V above the replica pad level; vcmref from a
       copy of I_b through 13 units of R_D; the copies cut asleep by lvt pfets, every output line
       and the copies' gates held by transmission gates, and always-on replicas of the branches'
       switches below the reference devices
   * - trim_reference
     - current-mode bandgap, one pnp against eight, res_high_po W 2.85 um, start-up, vbdac diode
       of two DAC units; branches at about 6.5 uA, awake in both modes
   * - trim_dac
     - 15 separate units W 1.5 um L 4.5 um, switches W 1 um L 0.5 um, steering gates on a filtered
       rail that also stop every segment asleep; unit gates held by a transmission gate
   * - trim_decoder
     - sky130_fd_sc_hd cells after synthesis
   * - sleep_control
     - kit-gate buffers and RC delays (res_high_po into nfet capacitors) that turn enable into
       wake, which drives the branch switches, and link, which drives the line holds; link falls
       before wake and rises about 5 ns after it

Departures from the plan: gain_stage has two more ports, cmfb_out and cmfb_in, and trim_reference
two, loop_out and loop_in, each pair joined at the level above so that a bench can open the loop.
bias_gen no longer has a vbdac port, and has a vclamp port for the pad clamps, which
frontend_core and cg_input take too; cg_input also has a vload port, the top of R_L, which
frontend_core feeds from its filter. The up ESD device is a gate-tied pfet, because the kit's
pd2nw diode model drifts in ngspice transients. The sinks are degenerated, which the plan did not
have, to meet the noise row, and are 225 um2 each rather than 450 um2, because a larger gate
bypasses the degeneration above 100 MHz; their dVth term is 2.1 mV sigma at the output at tt.
The sleep control reaches the cells as wake (cg_input, sf_buffer), wake, link and link_b
(gain_stage, frontend_core, trim_dac) and all four with wake_b (bias_gen). Of the two fixes that
the plan allowed for the lines that feed stopped devices, the lines are held rather than driven at
low impedance. Segment 1 of the DAC is two named units, MU1A and MU1B, so that a bench can read a
steered unit's current.

Open items
----------

Every row of the specification and of the receive mode is met on the sign-off run, the noise
stretch row included. One part of the specification is not built yet and stands in
``signoff/pending``: the drawing of every block but the core, so the macro is not yet delivered as
a hard macro.
