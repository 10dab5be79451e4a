# Small carrier lost at ss_cold behind the NAND driver

Once the switch duty was set by the NAND of d1's output and its delayed copy, the `buffer_levels` run at ss_cold gave a driver swing of 62% of VDD with a -10 dBm carrier, against 90% required and 94% before the change (schematic). The buffer's output is a slow sine there (0.28 V to 1.46 V), and with the idle offset at 130 mV above d1's trip point, d1's output stayed high for only about 180 ps of the cycle and reached 1.26 V. The NAND passes the high time less one delay of about 100 ps, so the pulse at `drv` fell only to 0.33 V and the switch gate reached 0.75 V.

A wider d1 (21/108 um and 28/144 um) loaded the buffer further and gave 10% and 5%. The offset resistor was raised instead, from 70 um to 160 um of the same poly (about 160 kohm), which lowers the idle offset at every corner. The swing at -10 dBm is now 91.3% at ss_cold and 91.1% at ss_hot, and the idle margin over d1's trip point is 59 mV to 106 mV over the five corners (`buffer_levels`, schematic). Lengths of 100 um and 140 um left ss_cold at 79.8% and 89.1%. Lengths of 175 um and more gave 92% to 95% at ss_cold but 90.4% or less at ss_hot, so 160 um was kept.
