Design review
=============

The plan was reviewed before design work, and a second reading of the plan added three cases
(R1 to R3). A second round (DR13 to DR17) was held on the trim reference and the drawn core, and
runs of the first cut outside CI added four cases (F1 to F4), and the noisy eye run a fifth (F5).
A third round (DR18 to DR24) was held on the duty-cycled receive mode, the rescaled input stages
and the whole macro's layout, and a fourth (DR25 to DR31) on a mean-current loop that the plan
then deferred. Runs of the landed macro outside CI added two more cases (F6, F7), and the
receive mode's start-up runs two more (F8, F9). Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. Rows of signoff/dilvex.toml are named as the configuration names them. A finding on a part
that is not built yet names its signoff/pending key and has no covering run until the part is
built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Sinks of L 1 um and 55 um2 give 8.6 to 9.3 mV sigma at the output. The term is gm_sink dVth,
       which does not track the DAC over temperature, so a code set at 27 C and held at -40 C can
       miss 6 mV at ss.
     - serious
     - Sinks of L 3 um with source degeneration, which cuts the dVth term. At the rescaled 0.3 mA
       they are W 75 um (225 um2) with 836 Ohm, since a larger gate bypasses the degeneration
       (F7); the model bench puts their term at 2.1 mV sigma at the output at tt. The trim bench
       holds the code at -40 C and 85 C at both supply ends; the worst held offset is 3.24 mV.
     - trim bench, offset_trimmed at every corner, 20 samples
   * - DR2
     - The 5 uA mean photocurrent reaches only the signal side and shifts the output by about
       17 mV, so a zero threshold misreads zeros.
     - serious
     - No loop inside the macro yet, since the limiting amplifier's offset loop removes the shift.
       The link bench slices at the mean of the settled levels and prints dc_shift_mv.
     - link bench, function_typical and function, dc_shift_mv
   * - DR3
     - Flicker noise left out of the budget: sinks at L 1 um alone add about 157 nA.
     - serious
     - The noise bench integrates from 1 kHz with the kit's flicker models. Sinks at L 3 um with
       836 Ohm of degeneration. The input noise is 150 to 205 nA over corners and crossings.
     - noise bench, noise at every corner
   * - DR4
     - Faults aimed at benches with mismatch samples rerun 60 simulations each, and CI overruns.
     - serious
     - Trim and psrr run one ngspice session a sample (pipe mode, alterparam and reset keep the
       sample). The planted fault is aimed at the cmfb bench. CI wall time is recorded in the README.
     - faults check; README, CI time
   * - DR5
     - Sink saturation checked at the wrong corner; at ff, 85 C its Vov is largest.
     - minor
     - Pad level near 0.66 V, checked at every corner and at the crossings.
     - oppoint bench, pad_level row; make crossings
   * - DR6
     - The beta-multiplier current spreads 0.5 to 1.9 times, so the R_D drop moves 0.25 to 0.65 V.
     - minor
     - vcmref tracks the natural drop (13 units drawn as R_D carry a copy of I_b), so the
       correction pfets carry about 2 I_b at every corner. The measured spread of I_b is 0.68 to
       1.45 times.
     - cmfb and ac rows at every corner
   * - DR7
     - Node a carries the pair's Cgs and Miller capacitance, about 245 fF, so its pole is near
       650 MHz.
     - minor
     - Budget corrected. With R_L 1.8 kOhm the pair is W 24 um L 0.35 um, and the extracted
       bandwidth is 404 to 461 MHz at the corners and 346 MHz at worst over the crossings.
     - ac bench, bandwidth
   * - DR8
     - CMFB sense and correction devices load R_D, so A_d falls to 3.6 to 3.8.
     - minor
     - Sense resistors of about 19 kOhm, correction pfets of W 96 um L 1 um in saturation; the
       transimpedance is 73.7 dBOhm at ff.
     - ac bench, transimpedance at ff
   * - DR9
     - The LSB tracks R_D, so the range at ff is about +-51 mV.
     - minor
     - Stated in the datasheet. The pre-trim offset is printed.
     - trim bench, offset_untrimmed
   * - DR10
     - A start-up figure judged against the run's own final current passes a dead bias, and a failed
       operating point can leave the bias dead while the trim bench reads a near-zero offset.
     - serious
     - The startup bench takes its design current from a second bias_gen kicked by the bench and
       counts from vdd at 95%. The trim, psrr and link benches compare the macro's bias current with
       a second bias_gen held live by 0.5 uA and fail outside 0.8 to 1.25 of it.
     - startup bench; trim, psrr and link benches
   * - DR11
     - The replica MIM follows the cap corner while the photodiode stays 0.3 pF, so ripple on vpd
       reaches the output differentially.
     - serious
     - The binding row disturbs vdd with vpd clean. The psrr bench also prints gain_vpd_vv with vpd
       tied to vdd, with no limit: up to 0.05 V/V at tt and 0.25 V/V at ss.
     - psrr bench, gain_vpd_vv
   * - DR12
     - At 85 C, 1.71 V a pad at 0.40 V leaves the sink at the edge of saturation.
     - minor
     - As DR5; the degenerated sink keeps at least 0.39 V across it.
     - oppoint bench, sink_vds_v; make crossings
   * - R1
     - The psrr bench runs code 0. At code +15 every steered segment hangs on one output, and supply
       ripple on the steering gates reaches that output alone.
     - serious
     - The steering gates run from a filtered rail inside trim_dac. The psrr bench trims each
       sample and takes the worst of its trimmed code, -15 and +15. That run found two more paths,
       ripple on vbdac (now from trim_reference, under 3% of the unit a volt) and the correction
       pfets near triode when the outputs sit 84 mV apart (now W 96 um).
     - psrr bench, supply_rejection; dac bench, dac_psrr_ua_per_v
   * - R2
     - Transimpedance, bandwidth and supply rejection are required on the extracted core, but a
       schematic with equal wire loads can pass them.
     - serious
     - frontend_core is drawn (layout/frontend_core.tcl) and checked in signoff/frontend_core.toml.
       signoff/dilvex.toml lists it with its layout, so ac, noise, psrr, trim, eye, link and every
       other macro bench simulate its extracted netlist.
     - ac and psrr benches on the extracted core; frontend_core.toml drc, lvs, pex
   * - R3
     - No bench checks the upper DAC segments, the LSB or the range; two swapped segment enables
       would pass every row.
     - serious
     - The dac bench sweeps all 32 codes through the decoder netlist at every corner, with no
       mismatch, and fails on any step off one unit, on -16 unlike -15, or an LSB or full scale off
       plan. Swapping two decoder outputs gave 12 bad steps.
     - dac bench; dac_steps, dac_lsb and dac_full_scale rows
   * - DR13
     - Fifteen steps reach 60 mV only with an output step of at least 4.0 mV everywhere; the first
       cut's unit, a share of iref, gave +-54.0 mV at ff and +-50.8 mV with low passives.
     - serious
     - A unit from trim_reference that follows 1/R_D (DR14). The range bench gives a step of
       4.30 mV at tt and at least 61.4 mV each side at every corner and crossing; the trim bench
       prints step_mv and both full-scale values for each sample.
     - range bench, trim_range_positive, trim_range_negative, trim_step_max, trim_step_typical;
       make crossings
   * - DR14
     - No voltage of the first cut makes the DAC unit follow 1/R_D, and a dead reference would
       still let the trim procedure pick a code.
     - serious
     - trim_reference is a current-mode bandgap on the vertical pnp with res_high_po of R_D's width
       and model, flat within 1.1% over temperature as I_sink is, with a start-up that senses the
       amplifier's input. Its loop has 74 to 79 deg of phase margin and its unit moves 2.3 to 2.6%
       a volt of supply (about 0.0016 V/V at full code). The trim procedure rejects a measured step
       outside 3 to 6 mV a code.
     - refloop bench, reference_phase_margin; startup bench; dac bench,
       dac_reference_pct_per_v; tests/test_trim.py, step window tests
   * - DR15
     - A one-row signal, replica, replica, signal pattern is not a mirror image and gives node a
       1.5 to 3 fF more than b.
     - serious
     - The core is drawn as the mirror image of itself about its axis: sinks, R_L, degeneration and
       the gain pair as cross-coupled quads with dummies, R_D alternating, the CMFB pair and
       correction pfets matched, crossings that change layer alike; the pad clamps and the two
       halves of the load rail filter are mirror images too. The extracted a and b differ by
       0.004 fF to vss and 0 to vdd, gp and gn by 0.03 fF, the pads by 0.48 fF.
     - symmetry bench and its six rows; frontend_core.toml drc, lvs, pex
   * - DR16
     - The psrr bench at code 0 sees no steered segment, while a trimmed part hangs its segments on
       one output.
     - serious
     - Already handled in the first cut (R1): every sample runs at its trimmed code and at -15 and
       +15, and the steering gates run from a filtered rail. On the extracted core the worst of 20
       samples is 0.012, 0.022 and 0.015 V/V at tt, ss and ff, most of it at the full-scale
       codes.
     - psrr bench, supply_rejection
   * - DR17
     - With the bond pads in the pad ring and pad_rep not a pin, only the signal side carries a
       pad, its ESD and its route.
     - serious
     - pad_rep is a macro pin, to be wired to an unbonded pad of the same cell by a route of equal
       length and layers. The benches load both pins with the same ring pad model. With 20 fF more
       route on pad_rep the worst sample at ss is 0.023 V/V, and with 20 fF more on pad_in 0.021
       V/V.
     - psrr bench; make route-margin; datasheet, application notes
   * - F1
     - The first cut's trim range was +-59.8 mV at tt and +-50.8 mV with low passives, with steps
       of 3.41 to 4.61 mV.
     - serious
     - As DR13 and DR14.
     - range bench at every corner; make crossings
   * - F2
     - On another draw of 40 samples one sample's bias current was 0.78 to 0.80 of the design copy,
       so the trim and psrr benches stopped on their 0.8 window.
     - serious
     - Beta multiplier core at L 2 um (MN1 W 8 um, MN2 W 32 um), pfets W 20 um L 4 um, a vbtail
       reference of four 4 um units, and a lighter keep-alive on the design copy. Over 20 samples
       the trim bench gives a bias ratio of 0.945 to 1.049; 40 samples on a second draw gave 0.900
       to 1.109. The window is unchanged.
     - trim bench, bias_ratio; doc/failures/bias-core-matching.md
   * - F3
     - make crossings ran only the operating point at three points.
     - serious
     - Every block's shortest bench (oppoint, ac, cmfb, startup, dac, range, refloop) runs at seven
       crossings. On the extracted core the bandwidth at ss, 85 C, 1.71 V, high passives was
       273 MHz; the gain pair is now W 48 um L 0.35 um and gives 357 MHz there.
     - make crossings, table in the datasheet; doc/failures/extracted-bandwidth.md
   * - F4
     - The schematic left little room for extraction: 0.040 V/V of supply rejection and 367 MHz of
       bandwidth at ss.
     - serious
     - Extraction of the first drawing gave 0.0504 V/V on one sample at ss, mostly from pad ripple
       on unequal pad capacitances. The common-gate device is now L 0.25 um and the replica MIM
       11.8 um, which with its plate wiring is 0.30 pF at tt. The extracted core gives 0.039 V/V
       and 420 MHz at ss.
     - psrr and ac benches on the extracted core; doc/failures/extracted-supply-rejection.md
   * - F5
     - The eye bench is noiseless, because devices are silent in transient, so its 99.8% shows
       intersymbol interference alone. With the input noise injected, the output also carries
       1.56 mV rms between 400 MHz and 4 GHz at tt, more than the 1.03 mV of the band to 400 MHz.
     - moderate
     - The eye_noise bench injects the noise bench's input density from 1 to 400 MHz as a seeded
       current and measures 90.8 to 92.9%; the model predicts 89.4 to 92.0%. The datasheet states
       that the noisy eye and sensitivity estimates hold for a limiting amplifier whose noise
       bandwidth ends near 400 MHz. No circuit change, because the specification's noise row
       integrates to 400 MHz.
     - eye_noise bench at every corner; model bench; datasheet, application notes
   * - DR18
     - With every mirror output cut, the two references still draw about 81 uA at tt and 109 uA at
       ff asleep, over the 100 uA sleep row, and a reference run at reduced current cannot return
       within 20 ns.
     - serious
     - Both references keep their current in both modes, at a standing current lowered by design:
       the beta multiplier's core at half I_b (R_s doubled, core nfets at half W/L, the copies at
       twice the ratio) and the trim reference's branches halved with doubled resistors, a vbdac
       mirror of twice the ratio and a half-unit amplifier tail. Every mirror copy is cut at its
       drain. Asleep the macro draws 56, 46 and 72 uA at tt, ss and ff, 66, 56 and 82 uA with the
       bench's 10 uA reference; the budget by branch is in the datasheet. See
       doc/failures/reference-half-current-second-state.md and doc/failures/sleep-clamp-current.md.
     - sleep bench, sleep_current at every corner; startup bench with a start asleep and a wake
   * - DR19
     - Stopping the sinks or the DAC units moves their gate lines by their channel charge, which
       the filters cannot return within 20 ns; the sinks come back 40% low or 90% high.
     - serious
     - Each line is held apart from its generator (link low) before its branches stop and joined
       again about 5 ns after they restart, so the channel charge that the stopped devices give up
       stays on the line and returns to it at the wake; the mirror copies' gates are held apart
       from the core's lines the same way. 20 ns after a wake the sinks and two DAC units are
       within 0.34%, after a 1 ns glitch within 0.12%, and after each duty-cycle wake within
       0.48%. See doc/failures/copy-charge-on-vbp.md and doc/failures/unit-gate-hold-gap.md.
     - wake bench, wake_currents and glitch_currents; sleep bench, duty_currents; fault
       unit_gate_pulled_low
   * - DR20
     - At 0.3 mA the sink alone takes about 4.7 ns to pull an overloaded pad back from the ESD
       junction, so the first bit after a burst reads as a one. The 0.6 mA design already failed
       that bit at every corner.
     - serious
     - A pfet clamp on each pad, mirror images, gated from a replica in bias_gen referred to the
       replica pad level, so it conducts from about 0.1 V above the pad (0.5 uA of leakage at tt,
       2.9 uA at ff, 85 C), and a common-gate device of W 48 um for a faster settling of the pad.
       The first bit keeps 8.5 mV of margin at the slowest crossing. The clamps are equal on both
       pads in the psrr run. See doc/failures/overload-recovery.md.
     - overload bench, overload_recovery at every corner; make crossings
   * - DR21
     - The mean photocurrent's output shift returns at every wake, while a limiting amplifier's
       offset loop slow enough for the data gains only about 12% of it in 20 ns.
     - serious
     - The macro returns to its own DC state within 20 ns of a wake, and the limiting amplifier is
       required to hold its offset loop while enable is low and for 20 ns after it rises (datasheet,
       Receive modes). The wake and burst benches slice every burst at the threshold and phase held
       from a continuous acquisition before the first sleep and print each burst's distance from
       it: at most 0.03 mV, no bit error, eyes of at least 99.6%.
     - wake bench, wake_bit_errors, wake_eye, wake_light_bit_errors; burst bench, burst_bit_errors
       and burst_mean_step
   * - DR22
     - The benches take the decoder from the project's own synthesis while the stock flow
       synthesises it again with hold buffers, so LVS of the whole macro must fail.
     - serious
     - Open with the macro's layout (signoff/pending macro_layout): the flow's final netlist as the
       one decoder netlist for every bench, the gate-level run and LVS.
     - none yet; top-level LVS with the macro
   * - DR23
     - Bursts as separate runs of the link bench would take CI to about 250 core-minutes.
     - minor
     - Sleeps, wakes and bursts are successive events in one run each from the operating point,
       four bursts of 32 bits at a 1 us period; the trim bench's wake is one short transient a
       sample from its trimmed operating point; the wake delay search is a make target.
     - README, CI time; make wake-search
   * - DR24
     - A sleep switch in one output's path gated from vdd follows the supply ripple on that output
       alone.
     - minor
     - The DAC is stopped through its steering logic on the filtered rail. The switches that stop
       the sinks, clamps, tail and followers sit alike on both halves; the copy cuts in bias_gen are
       lvt pfets gated from wake_b, which sits on vss while awake, because nfet cuts gated at vdd
       carried supply ripple into the tail and follower references (doc/failures/copy-cut-supply-ripple.md).
       The psrr bench runs every sample at its trimmed code and at -15 and +15 with enable high.
     - psrr bench, supply_rejection
   * - DR25 to DR31
     - A mean-current loop into the replica input: loop gain set by one device's gm, psrr and noise
       runs with the loop off, charge on pad_rep asleep, the loop's own offset, wind-up after an
       overload, benches started before acquisition, no high-pass in the model.
     - serious (DR25 to DR29), minor (DR30, DR31)
     - No fix: the loop is deferred and is not part of the plan. The findings stand for its design.
     - none; no loop is built
   * - F6
     - On 60 samples of a draw that CI does not use, the supply rejection of the 0.6 mA design
       reached 0.049 V/V at ss, against 0.039 V/V on the sign-off seeds: pad ripple on unequal pad
       capacitances and the common mode of a and b turned into a difference by mismatch.
     - serious
     - Both R_L from one rail filtered by 100 Ohm and about 10 pF, vbcg through 100 kOhm into
       1.8 pF. The same draw gives 0.027 V/V at ss and 0.023 V/V at ff. See
       doc/failures/supply-rejection-other-draws.md.
     - make yield (60 samples, ss and ff); psrr bench, supply_rejection; make supply-paths
   * - F7
     - The noise stretch row was missed at ff (278 nA), two thirds of it from the sinks; at half
       the current the first rescaled sinks barely helped, because their gate capacitance bypassed
       the doubled degeneration above 76 MHz.
     - moderate
     - Input stages at 0.3 mA a side with R_L 1.8 kOhm and 836 Ohm of degeneration, sinks of
       W 75 um L 3 um. Noise 150 to 205 nA at every corner and crossing, held by the project's own
       row at 250 nA. See doc/failures/sink-gate-bypass.md.
     - noise bench, noise_stretch and noise_held at every corner; make crossings
   * - F8
     - The startup bench judged every ramped copy against a third, kicked copy, and under mismatch
       each copy carries its own draw: 9 of 20 samples at tt and ss on another draw printed 999 us
       while every copy was alive and within 7% of the kicked one.
     - moderate
     - Each ramped copy is judged against its own settled current, then kicked and required to
       return within 1%, so a second stable state shows in the same sample; a copy outside 0.7 to
       1.4 of the design copy still prints 999. The row reads the same figure with or without
       mismatch. On 20 samples at ss and ff of the draw of make yield the worst settling is given
       in the datasheet.
     - startup bench, startup at every corner; make yield (startup, 20 samples, ss and ff)
   * - F9
     - A macro started with enable low has never held its lines, so at its first wake the held
       copies' gates and the DAC unit gates join their generators from wherever the ramp left them.
     - minor
     - No circuit change: the first wake after a start asleep brings the bias back within 0.84 us
       (startup bench), and the duty-cycled mode already needs a continuous acquisition before its
       first sleep for the limiting amplifier's held threshold, so the datasheet requires enable
       high for that acquisition after power-up.
     - startup bench, settle_wake_us; datasheet, Receive modes

