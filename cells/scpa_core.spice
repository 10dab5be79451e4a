* ============================================================================
* scpa_core.spice : last driver stage, class-E switch and MIM capacitors
* ============================================================================

.subckt scpa_core drv gate pd drain ser mid trap vdd vss

* last driver stage
* 34 and 68 fingers of 6 um, for a gate edge near 60 ps into the 1.5 pF switch gate.
xlsn   gate  drv  vss vss sky130_fd_pr__nfet_01v8 w=204 l=0.15 nf=34 ad=29.6 as=31.3 pd=214 ps=226
xlsp   gate  drv  vdd vdd sky130_fd_pr__pfet_01v8 w=408 l=0.15 nf=68 ad=59.2 as=60.9 pd=428 ps=440

* gate clamp, on in power-down
xclamp gate  pd   vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-E switch
* 76 fingers of 10 um. About 5.5 ohm on and 330 fF of output capacitance, which
* sets the drain's load resistance near 110 ohm for 11 dBm.
xsw    drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=760 l=0.5 nf=76 ad=190 as=195 pd=798 ps=819

* shunt fill, about 19 fF
xcsh   drain vss  sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92

* series capacitor, about 0.36 pF
xcs    ser   mid  sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3

* trap capacitor, about 0.28 pF with Lt at 4.8 GHz
xct    trap  vss  sky130_fd_pr__cap_mim_m3_1 w=11.76 l=11.76

* match capacitor, about 87 fF beside the trap's own shunt capacitance
xcm    mid   vss  sky130_fd_pr__cap_mim_m3_1 w=6.46 l=6.46

* estimated wiring, drain and gate
cwd    drain vss  8f
cwg    gate  vss  15f

.ends scpa_core
