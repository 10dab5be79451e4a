# No squaring at -10 dBm at the slow corners (open)

At -10 dBm the buffer output swings 90% of the supply at ss_hot and 59% at ss_cold, but the driver output swings only 40% and 2%. Driven alone by a sine about its trip point at ss_cold, `scpa_driver` needs close to a rail-to-rail input before it squares, because d1's 8 um pfet must charge d2's 48 um of gate. A wider buffer (16 um and 128 um) did not help, since the buffer's own capacitance grows with its current. The fix lies in the driver, for example a faster d1 or a d1 trip point skewed further low, which would also let the buffer run with less skew.
