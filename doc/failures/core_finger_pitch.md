# Straps off the generator's finger pitch

The layout script placed its via columns on a finger pitch computed as the gate length plus twice the gate-to-contact distance, which gives 0.475 um for the 0.15 um devices. The kit's generator rounds half of the gate to the 5 nm grid before it steps, so its pitch is 0.48 um, and after 23 fingers the script's metal1 stood 20 nm from the generator's stripes. Magic reported 110 metal1 spacing violations in the last stage. The script now rounds the half gate the same way (0.48 um at 0.15 um, 0.79 um at 0.5 um, 1.29 um at 1 um).

The same devices showed that the generator gives fingers shorter than 0.26 um their poly contacts at alternate ends. The two rows of contacts of the last stage are therefore separate gates and are both strapped to `drv`, through links outside the ring.
