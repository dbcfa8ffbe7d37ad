# Pad clamps conducting asleep

With the input sinks switched off, the first cut drew 143 uA from the supply asleep at ff, 85 C, 1.89 V (a 600 ns sleep in a transient of the macro, schematic, 10 uA of it the bench's iref), against the 100 uA sleep row. The device currents at the end of the sleep put 30.6 uA in each pad clamp. With no sink, each pad rose until the common-gate device, whose gate sits on the held vbcg line, passed no more than the clamp took: from vload through R_L and the common-gate device into the pad, and through the clamp to vss. The clamp conducts from about 0.1 V above the normal pad level, which the pad passes as soon as its sink stops.

Each clamp's drain now reaches vss through a switch of its own (MCSW, W 40u L 0.15u, gate wake), mirrored like the clamps. Asleep the pad rises to about 1.0 V at ff and no current flows. The same transient then gave 98 uA at ff, and the pad returns to its level within about 1 ns of the wake, pulled down by the sink and the clamp together.
