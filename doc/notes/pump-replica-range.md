# Pump: replica amplifier out of range at high vctrl

The first pump netlist set the down sources from the replica amplifier, with the down source at L = 0.5 um, so nbias sat near 0.33 V. A DC operating-point sweep of that netlist at tt (schematic, icp 4) showed the replica node stuck near 0.70 V while vctrl went to 0.75 and 0.90 V, and the up/down mismatch grew to 2.2% and 5.5% there.

The NMOS half of the complementary amplifier cannot pull its output below its own tail node, which sits at vctrl minus one Vgs (about 0.5 V at vctrl 0.9 V). nbias had to go lower than that.

The down source and its replica were moved to L = 0.13 um, which raises nbias to about 0.58 V at icp 4, inside the output range of both amplifier halves over the whole window. The pump bench at tt (schematic) then gave a mismatch of 0.78%, 0.08% and -0.23% at vctrl 0.3, 0.6 and 0.9 V.
