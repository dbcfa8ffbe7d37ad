# The decoder's first floorplan had no room for the power grid

The first run of the stock OpenROAD flow on trim_decoder used a 30 um square core. The flow stopped in the floorplan with PDN-0185: the kit's stock power grid places met4 and met5 straps at a fixed pitch and found no room for its met5 straps inside so small a core. The decoder itself needs only a few hundred square microns of cells.

The die is now 60 um square with a 50 um core (5 um margins, `flow/config.mk`). The grid then fits, the flow runs through routing with 0 DRC violations, and the flow bench gives a worst slack of 0.890 ns at the slow corner and 0.323 ns at the fast one, both hold.
