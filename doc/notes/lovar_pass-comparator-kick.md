# lovar_pass: comparator chatter at switch-in

The switch that removes the third threshold unit was first placed between the unit's drain and the sense node. When large_on rose, the switch's gate coupled a step onto the sense node, which carries only tens of fF, and large_on toggled four times within 10 ns before it settled. The switch was moved to the source side of the unit, so its gate couples into an internal node. large_on now changes once per crossing in the pass bench at tt, ss_cold and ff_hot.
