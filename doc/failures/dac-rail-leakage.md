# Leakage on the DAC's filtered gate rail

The steering gates of trim_dac run from vdd through a 52 kOhm res_high_po. With gates of L 0.15 um, the operating point of the dac bench circuit at ff, 85 C (schematic, code +15) showed the filtered rail 21 mV below vdd, from about 0.4 uA of off-state leakage of the 25 gates, and the rail's response to supply ripple was 3% low at 100 kHz. The gates now have L 0.5 um, and the drop at ff, 85 C is under 10 uV.
