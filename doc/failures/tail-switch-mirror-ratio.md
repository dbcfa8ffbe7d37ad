# Sleep switches in the sources lowered the mirrored currents

The first cut of the receive mode put each branch's sleep switch in the source of the device it stops: the gain stage tail MT (switch W 60u), the error-amplifier tail MET (W 2u), the follower sinks (W 40u) and, below the degeneration, the input sinks (W 40u). The cmfb bench at tt (schematic) then gave no unity-gain crossing: the common-mode loop gain had fallen from 32 to 9.4. An operating point showed MT's source 8.4 mV above vss, so MT's gate-source voltage was 8.4 mV short of its reference MN5's and the tail carried about 8% less than 30 units. The CMFB then needed less correction current to hold vcmref, and each correction pfet fell from 18.2 to 4.9 uA, with a third of the transconductance.

Each reference device now has an always-on replica of its branch's switch at the same current density (SN5 W 8u at 4 I_b below MN5, SN6 W 2u below MN6, SN7 W 2u below MN7, SR0 and SR1 W 1.33u below the iref mirrors' degeneration). The same run gives a phase margin of 86.2 deg, a loop gain of 27.4 dB and a transimpedance of 75.0 dBOhm against 75.1 before the switches (`signoff sim signoff/dilvex.toml cmfb ac --corner tt --schematic`).
