# Small carrier lost at ss_cold behind the NAND driver

Once the switch duty was set by the NAND of d1's output and its delayed copy, the `buffer_levels` run at ss_cold gave a driver swing of 62% of VDD with a -10 dBm carrier, against 90% required and 94% before the change (schematic). The buffer's output is a slow sine there (0.28 V to 1.46 V), and with the idle offset at 130 mV above d1's trip point, d1's output stayed high for only about 180 ps of the cycle and reached 1.26 V. The NAND passes the high time less one delay of about 100 ps, so the pulse at `drv` fell only to 0.33 V and the switch gate reached 0.75 V.

A wider d1 (21/108 um and 28/144 um) loaded the buffer further and gave 10% and 5%. The offset resistor was raised instead, from 70 um to 160 um of the same poly (about 160 kohm), which lowers the idle offset at every corner. The swing at -10 dBm is now 91.3% at ss_cold and 91.1% at ss_hot, and the idle margin over d1's trip point is 59 mV to 106 mV over the five corners (`buffer_levels`, schematic). Lengths of 100 um and 140 um left ss_cold at 79.8% and 89.1%. Lengths of 175 um and more gave 92% to 95% at ss_cold but 90.4% or less at ss_hot, so 160 um was kept.

## With the drawn core and a wider switch stage

With the core extracted, the driver swing at -10 dBm fell to 78.4% at ss_cold and 87.7% at ss_hot, and widening the last stage to 156 um and 360 um for the wider switch (see the failure note on the extracted output power) lowered it to 68.2% and 77.0% (`signoff sim signoff/scpa.toml buffer_drive`, extracted core). The NAND drove the last stage's 516 um of gate directly, a fan-out of about ten, so the short pulse that a -10 dBm carrier leaves after the delay did not pull `drv` down before it ended.

Three changes were simulated with `buffer_drive` at ss_cold and ss_hot, extracted core:

1. The NAND widened by 1.3 with the last stage (24 um more on `mid`, pull-up 130 um): 35.9% and 81.9%. The wider NAND loads `mid`, and d1 shortens its high time further.
2. The last stage kept at 120 um and 280 um: 78.6% and 88.3%, but the `pa` run at ss_hot then gave 6.04 dBm and 28.9% against 6.43 dBm and 30.2% with the wider stage.
3. A taper: a small NAND (24 um and 48 um stacked, 40 um pull-up) drives two inverters, e1 (12 um and 30 um) and e2 (40 um and 100 um), into the last stage, about 3.5 per stage. `mid` now carries 102 um of gate instead of 194 um. The swing was 101.9% at ss_cold and 100.5% at ss_hot, and the `pa` run at ss_hot gave 7.09 dBm before the network was retuned.

The taper was kept. It adds about 2 mW of driver power at tt.
