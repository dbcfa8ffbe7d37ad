# Supply rejection at full trim code

The psrr bench runs each sample at its trimmed code and at -15 and +15. At ss with 6 mismatch samples (schematic) the worst gain reached 0.061 V/V at code +15 against the 0.05 limit, with a peak near 30 MHz, close to the common-mode loop's unity gain. An ideal 60 uA sink on one gain stage output, with the DAC removed, raised the nominal gain at ss from 0.019 to 0.031, so the cause is the operating point and not the DAC's own injection. At full code the two outputs sit 84 mV apart, and at ss, 1.71 V the correction pfet on the higher side kept only 0.24 V, near its Vdsat, so the two pfets answered the supply ripple differently.

With W 48u L 1u pfets, eight samples at each corner gave at most 0.020, 0.033 and 0.025 V/V at tt, ss and ff, but the 20-sample sign-off run at ss still reached 0.048 V/V at code -15 on a sample trimmed to +3. The pfets are now W 96u L 1u, which brings that sample to 0.033 V/V and the worst of 16 samples at ss to 0.040 V/V, for 10 MHz of bandwidth at ss (377 to 367 MHz).
