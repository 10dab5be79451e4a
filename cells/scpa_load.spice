* ============================================================================
* scpa_load.spice : coupled pair, 2f0 tank, trap and match inductors
* ============================================================================

.subckt scpa_load vddpa drain ser tank mid trap rfout

* coupled pair, fluxes adding
* Both dots are at the first node, so current from vddpa into the drain and on
* into ser is series-aiding. L1 alone is the class-E feed inductance, and
* L2 = 0.051 L1 sets the turns ratio n = 1 + k sqrt(L2/L1) to 1.18. L1 sits
* above the 6.1 nH of the sizing equations for drain efficiency, and its
* slower ring leaves the drain higher at switch-on, which the trap and Lm
* restore.
l1     vddpa x1    7.25n
r1     x1    drain sky130_fd_pr__res_generic_m5 w=10 l=3031
l2     drain x2    0.3671n
r2     x2    ser   sky130_fd_pr__res_generic_m5 w=10 l=199
k12    l1    l2    0.8

* inter-winding capacitance, estimated
* The windings run side by side, so half sits between their starts and half
* between their ends. It grows with the winding length, about sqrt(L1).
cw1    vddpa drain 28.4f
cw2    drain ser   28.4f

* 2f0 tank inductor, with the core's 0.32 pF at 4.7 GHz
* Inductive at f0, where it gives the branch most of its reactance. The tank
* sits at 4.7 GHz, because at 4.6 GHz the second harmonic was 1.5 dB higher
* at ss_hot and 2.7 dB at tt.
ltk    ser   x5    3.6n
rtk    x5    tank  sky130_fd_pr__res_generic_m5 w=10 l=1505

* second-harmonic trap, 4.4 nH with the core's 0.22 pF
* Resonant near 5.1 GHz, above 2f0, because its net capacitance at f0 is the
* L-section's shunt arm. The larger inductor makes that arm smaller, so the
* drain sees less resistance and more reactance and is still falling as the
* switch gate rises. The drain then stays low until the channel conducts.
lt     mid   x3    4.4n
rt     x3    trap  sky130_fd_pr__res_generic_m5 w=10 l=1839

* match inductor, series toward the 50 ohm load
* Short enough to hold output power and the valley at ss_hot.
lm     mid   x4    5.25n
rm     x4    rfout sky130_fd_pr__res_generic_m5 w=10 l=2195

.ends scpa_load
