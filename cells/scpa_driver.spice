* ============================================================================
* scpa_driver.spice : d1, the pulse-narrowing NAND and its taper to the last stage
* ============================================================================

.subckt scpa_driver in out vdd vss

* d1
* The pfet is 3.4 times the nfet. The trip point sits high enough to hold the
* switch on-time at the hot corners, and low enough that the buffer's idle
* output stays above the driver's trip point, where the NAND turns: 90 mV or
* more at the five corners, and 28 mV at ff, hot, at 1.98 V, where d1's gain
* falls to about 6.
xd1n  mid    in     vss    vss sky130_fd_pr__nfet_01v8     w=14  l=0.15 nf=2  ad=2.03 as=4.06 pd=14.6 ps=29.2
xd1p  mid    in     vdd    vdd sky130_fd_pr__pfet_01v8     w=48  l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* delay, mid to late
* Only the rising edge of late sets the switch timing, so the first inverter
* pulls down hard and the second pulls up hard. Their slow edges only have to
* finish within the half cycle in which mid is low. They turn the switch on
* while the drain is still falling toward its valley, at 0.04 times VDD at tt
* and 0.45 at ss_hot. A weaker pull-up turns it on later and shortens the
* pulses of a small carrier at ss_cold.
xc1n  late_n mid    vss    vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=5  ad=3.48 as=3.48 pd=25.7 ps=25.7
xc1p  late_n mid    vdd    vdd sky130_fd_pr__pfet_01v8     w=6   l=0.15 nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6
xc2n  late   late_n vss    vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6
xc2p  late   late_n vdd    vdd sky130_fd_pr__pfet_01v8     w=20  l=0.15 nf=5  ad=3.48 as=3.48 pd=25.7 ps=25.7

* d2, NAND of mid and late
* The switch is on while mid and late are both high, for the high time of mid
* less one rising and one falling inverter delay. Pulses of mid shorter than
* the delay never reach the switch, so the duty still grows from zero after
* release. late, the later input, is on the nfet next to the output. The NAND
* drives only e1, so it loads mid lightly and d1 keeps the narrow high time
* of mid that a -10 dBm carrier gives at the slow corners.
xd2a  nand   late   stack  vss sky130_fd_pr__nfet_01v8_lvt w=24  l=0.15 nf=4  ad=3.48 as=5.22 pd=25.2 ps=37.7
xd2b  stack  mid    vss    vss sky130_fd_pr__nfet_01v8_lvt w=48  l=0.15 nf=8  ad=6.96 as=8.7  pd=50.3 ps=62.9
xd2p  nand   mid    vdd    vdd sky130_fd_pr__pfet_01v8     w=40  l=0.15 nf=8  ad=5.8  as=7.25 pd=42.3 ps=52.9
xd2q  nand   late   vdd    vdd sky130_fd_pr__pfet_01v8     w=4   l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58

* e1 and e2, taper from the NAND to the last stage
* A fan-out of about 3.5 per stage into the last stage's 516 um of gate, so
* that a short pulse of the NAND reaches drv whole at the slow corners.
xe1n  nandb  nand   vss    vss sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15 nf=4  ad=1.74 as=2.61 pd=13.2 ps=19.7
xe1p  nandb  nand   vdd    vdd sky130_fd_pr__pfet_01v8     w=30  l=0.15 nf=6  ad=4.35 as=5.8  pd=31.7 ps=42.3
xe2n  out    nandb  vss    vss sky130_fd_pr__nfet_01v8_lvt w=40  l=0.15 nf=10 ad=5.8  as=6.96 pd=42.9 ps=51.5
xe2p  out    nandb  vdd    vdd sky130_fd_pr__pfet_01v8     w=100 l=0.15 nf=20 ad=14.5 as=16.0 pd=106  ps=116

* estimated wiring, d1 to d2
cw1   mid    vss    4f

.ends scpa_driver
