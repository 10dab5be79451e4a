* ============================================================================
* package.spice : bond wires between the board and the IP
* ============================================================================

* 1 nH and 0.2 ohm in each supply lead
.subckt package vdd_src vddpa_src vdd vddpa
lvdd   vdd_src   xvdd   1n
rvdd   xvdd      vdd    0.2
lvddpa vddpa_src xvddpa 1n
rvddpa xvddpa    vddpa  0.2
.ends package

* vss to the board, several downbonds to an exposed pad
.subckt ground vss
lvss   vss       xvss   0.1n
rvss   xvss      0      0.05
.ends ground
