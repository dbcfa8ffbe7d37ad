# DAC unit gates settling for 15 us at ss

The link bench's dark level, read from 5 to 5.5 us after the supply ramp, was 22.3 mV at ss against 25.9 and 25.6 mV at tt and ff (sign-off run), and moving its window to 3 to 3.5 us gave 18.6 mV at ss. A 20 us transient of the macro from the same ramp at ss (schematic, code -6, dark) showed the DAC's unit gate line 0.1 V below vbdac 2 us after the ramp, 20 mV below at 5 us and within 1 mV only after about 15 us, with the output following it. The line's hold, a transmission gate of nfet_01v8 and pfet_01v8 at W 0.42u, sits at 0.89 V: at ss, -40 C, 1.71 V the nfet's gate drive barely exceeds its threshold raised by the body effect, and the pfet's 0.89 V of source-gate voltage is at its threshold, so the gate added megohms to the 42 kOhm of the unit gate filter.

The hold is now nfet_01v8_lvt W 1u L 0.15u and pfet_01v8_lvt W 1u L 0.35u, as the bias lines near mid-rail already have. The same transient then has the unit gate within 0.04 mV of vbdac 1.5 us after the ramp and the output within 0.01 mV of its final value from 2 us. The wake bench gives unit errors of 0.33, 0.32 and 0.34% at tt, ss and ff 20 ns after a wake (0.25, 0.27 and 0.24% before, from the larger hold's channel charge), and the sleep bench 0.35, 0.08 and 0.48% after the duty-cycle wakes.
