* ============================================================================
* scpa_driver.spice : d1 and the pulse-narrowing NAND ahead of the switch
* ============================================================================

.subckt scpa_driver in out vdd vss

* d1
* The pfet is five times the nfet. The raised trip point holds the switch
* on-time at the hot corners within 5% of the cycle of typical, and costs
* about 30 mV of the buffer's idle margin.
xd1n  mid    in     vss    vss sky130_fd_pr__nfet_01v8     w=14  l=0.15 nf=2  ad=2.03 as=4.06 pd=14.6 ps=29.2
xd1p  mid    in     vdd    vdd sky130_fd_pr__pfet_01v8     w=72  l=0.15 nf=18 ad=10.4 as=11.6 pd=77.2 ps=85.8

* delay, mid to late
* Only the rising edge of late sets the switch timing, so the first inverter
* pulls down hard and the second pulls up hard. Their slow edges only have to
* finish within the half cycle in which mid is low.
xc1n  late_n mid    vss    vss sky130_fd_pr__nfet_01v8_lvt w=8   l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2
xc1p  late_n mid    vdd    vdd sky130_fd_pr__pfet_01v8     w=6   l=0.15 nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6
xc2n  late   late_n vss    vss sky130_fd_pr__nfet_01v8     w=6   l=0.15 nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6
xc2p  late   late_n vdd    vdd sky130_fd_pr__pfet_01v8     w=16  l=0.15 nf=4  ad=2.32 as=3.48 pd=17.2 ps=25.7

* d2, NAND of mid and late into the last stage
* The switch is on while mid and late are both high, for the high time of mid
* less one rising and one falling inverter delay. Pulses of mid shorter than
* the delay never reach the switch, so the duty still grows from zero after
* release. late, the later input, is on the nfet next to the output. Only the
* mid pfet pulls out up at speed, and the late pfet just holds it while late
* is still low.
xd2a  out    late   stack  vss sky130_fd_pr__nfet_01v8_lvt w=40  l=0.15 nf=8  ad=5.8  as=7.25 pd=42.3 ps=52.9
xd2b  stack  mid    vss    vss sky130_fd_pr__nfet_01v8_lvt w=80  l=0.15 nf=16 ad=11.6 as=13.0 pd=84.6 ps=95.2
xd2p  out    mid    vdd    vdd sky130_fd_pr__pfet_01v8     w=100 l=0.15 nf=20 ad=14.5 as=15.9 pd=106  ps=116
xd2q  out    late   vdd    vdd sky130_fd_pr__pfet_01v8     w=6   l=0.15 nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6

* estimated wiring, d1 to d2
cw1   mid    vss    4f

.ends scpa_driver
