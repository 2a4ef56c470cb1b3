Short CMFB1 loads broke via2 spacing
====================================

When the CMFB1 loads M18 and M19 were shortened to L = 0.5 um, ``signoff run signoff/stage1.toml`` failed DRC with one via2.2 error in the KLayout deck and six met2.2 errors in Magic, all at the diode M18 (98.16 um, 24.5 um).

Cause. layout/stage1.tcl gives every source, drain and gate terminal its own metal2 stub and via2 on its net's track. In a diode the gate and the drain go to the same track, and at a finger pitch of l + 0.29 um their vias stood 0.395 um apart, closer than via2 spacing allows. With L = 2 um they had stood 2.29 um apart.

Fix. A terminal whose net already has a via2 on the same track within 0.6 um joins that via by a metal2 bridge on the track instead of placing its own. The same run then passed DRC in both decks, and LVS still matched.
