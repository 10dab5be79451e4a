* ============================================================================
* scpa_core.spice : last driver stage, class-E switch and MIM capacitors
* ============================================================================

.subckt scpa_core drv gate pd drain ser mid trap vdd vss

* last driver stage
* Sized for a 10-90% gate edge near 50 ps into the 0.8 pF switch gate.
xlsn  gate drv  vss vss sky130_fd_pr__nfet_01v8 w=72  l=0.15 nf=12 ad=10.4 as=12.2 pd=75.5 ps=88.1
xlsp  gate drv  vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=24 ad=20.9 as=22.6 pd=151  ps=163

* gate clamp, on in power-down
xclamp gate pd  vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-E switch
* 40 fingers of 10 um. R_on x C_oss sets W: 400 um gives about 10 ohm and
* 180 fF of output capacitance, below the 227 fF that the drain needs.
xsw   drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=100 as=110 pd=440 ps=480

* shunt fill
xcsh  drain vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* series capacitor
xcs   ser   mid sky130_fd_pr__cap_mim_m3_1 w=30  l=30

* trap capacitor
xct   trap  vss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6

* estimated wiring, drain and gate
cwd   drain vss 8f
cwg   gate  vss 15f

.ends scpa_core
