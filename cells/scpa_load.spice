* ============================================================================
* scpa_load.spice : coupled pair, 2f0 tank, trap and match inductors
* ============================================================================

.subckt scpa_load vddpa drain ser tank mid trap rfout

* coupled pair, fluxes adding
* Both dots are at the first node, so current from vddpa into the drain and on
* into ser is series-aiding. L1 alone is the class-E feed inductance, and
* L2 = 0.051 L1 sets the turns ratio n = 1 + k sqrt(L2/L1) to 1.18.
l1     vddpa x1    6.068n
r1     x1    drain sky130_fd_pr__res_generic_m5 w=10 l=2536
l2     drain x2    0.3072n
r2     x2    ser   sky130_fd_pr__res_generic_m5 w=10 l=167
k12    l1    l2    0.8

* inter-winding capacitance, estimated
* The windings run side by side, so half sits between their starts and half
* between their ends. It grows with the winding length, about sqrt(L1).
cw1    vddpa drain 26f
cw2    drain ser   26f

* 2f0 tank inductor, with the core's 0.29 pF at 4.6 GHz
* Inductive at f0, where it gives the branch most of its reactance.
ltk    ser   x5    4.17n
rtk    x5    tank  sky130_fd_pr__res_generic_m5 w=10 l=1743

* second-harmonic trap, 3.17 nH with the core's 0.31 pF
* Resonant near 5.1 GHz, above 2f0, because its net capacitance at f0 is the
* L-section's shunt arm. The 2f0 tank does most of the second-harmonic
* rejection, so the trap's detuning at the MIM corners costs little.
lt     mid   x3    3.17n
rt     x3    trap  sky130_fd_pr__res_generic_m5 w=10 l=1325

* match inductor, series toward the 50 ohm load
lm     mid   x4    5.85n
rm     x4    rfout sky130_fd_pr__res_generic_m5 w=10 l=2445

.ends scpa_load
