* ============================================================================
* scpa_core.spice : last driver stage, class-E switch and MIM capacitors
* ============================================================================

.subckt scpa_core drv gate pd drain ser tank mid trap vdd vddpa vss

* last driver stage
* Balanced for a fast rise into the 1.2 pF switch gate. The duty is set
* ahead of it, in the driver. The nfet is low-threshold so that a narrow one
* turns the switch off fast while loading drv little. The pfet is widened to
* make up for the header's drop at a small carrier. Any wider, and it
* switches on too early at ss_hot.
xlsn   gate  drv  vss vss sky130_fd_pr__nfet_01v8_lvt w=156 l=0.15 nf=26 ad=22.6 as=24.4 pd=164 ps=176
xlsp   gate  drv  vls vls sky130_fd_pr__pfet_01v8     w=400 l=0.15 nf=80 ad=58.0 as=59.5 pd=423 ps=434

* header, off in power-down
* With pd high the last stage cannot pull the gate up, whatever drv does,
* even while the supplies ramp and the driver chain has not settled. It is
* wide because it sits in the gate's charging path. The pfet above keeps its
* body on vls, so that the header's drop costs it no threshold.
xlsh   vls   pd   vdd vdd sky130_fd_pr__pfet_01v8     w=2880 l=0.15 nf=120 ad=417.6 as=424.6 pd=2915 ps=2963

* gate clamp and pull-down
* The clamp holds the gate once pd is above a threshold. Below that, while
* the supplies ramp, the resistor holds the gate against the drain and vdd
* coupling onto it, at about 0.4 mW with the switch running.
xclamp gate  pd   vss vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4  ad=2.9  as=4.35 pd=21.2 ps=31.7
xrgd   gate  vss  vss     sky130_fd_pr__res_high_po   w=0.69 l=7.5

* class-E switch
* 60 fingers of 10 um, about 6.6 ohm on. With the extraction's stripes they
* give about 340 fF, and the fill and the windings make up the rest of the
* shunt capacitance.
xsw    drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=150 as=155 pd=630 ps=651

* shunt fill, about 60 fF
* A larger fill gains drain efficiency but moves the valley later, and the
* later switch-on that follows it shortens the small carrier's pulses at
* ss_cold.
xcsh   drain vss  sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35

* 2f0 tank capacitor, about 0.32 pF
* With the load's tank inductor it resonates at 4.7 GHz, just below 2f0. It
* opens the series branch at 2f0, so that the trap behind it no longer loads
* the drain there, but leaves enough 2f0 current for zero-voltage switching
* at tt, which a tank tuned to 4.8 GHz lost.
xctk   ser   tank sky130_fd_pr__cap_mim_m3_1 w=12.43 l=12.43

* series capacitor, about 3.2 pF in two plates
* A DC block, so the tank and the match set the branch reactance.
xcs    tank  mid  sky130_fd_pr__cap_mim_m3_1 w=28.09 l=28.09 m=2

* trap capacitor, about 0.22 pF, with Lt resonant at 5.1 GHz
xct    trap  vss  sky130_fd_pr__cap_mim_m3_1 w=10.33 l=10.33

* match capacitor, about 3 fF
* The trap's own shunt capacitance at f0 now does the match's work, so this
* is kept at the smallest MIM as a place for trimming.
xcm    mid   vss  sky130_fd_pr__cap_mim_m3_1 w=1.00 l=1.00

* vdd decoupling beside the last stage
* The short-channel bank, about 16 pF, carries the gate-charge edges. The
* long-channel bank, about 140 pF, has enough channel resistance to damp the
* ring of the bond wire on pd edges and after a burst. With two rows instead
* of three, the ring after a burst restarted the switch at sf, 1.98 V, 85 C.
* Wide fingers keep the extracted core to few devices.
xdvf   vss   vdd   vss vss sky130_fd_pr__nfet_01v8 w=500 l=2  nf=20 ad=72.5 as=79.8 pd=516 ps=568 m=2
xdvs   vss   vdd   vss vss sky130_fd_pr__nfet_01v8 w=375 l=16 nf=15 ad=58.0 as=58.0 pd=406 ps=406 m=3

* vddpa decoupling at the top of L1, about 60 pF
* MIM, because the top of L1 rings above 1.98 V on pd edges at ff_cold. The
* larger part returns through about 7.5 ohm, near the best damping of the
* bond wire against the rest. Undamped, the ring after a burst moves vss
* enough for the buffer to restart the switch at ff, 1.98 V, 85 C.
xdpa   vddpa vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
xdpd   vddpa damp  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=19
xrdp   damp  vss   sky130_fd_pr__res_generic_po w=16 l=2.5

.ends scpa_core
