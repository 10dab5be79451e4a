* ============================================================================
* scpa_driver.spice : tapered inverter pair ahead of the switch
* ============================================================================

.subckt scpa_driver in out vdd vss

* d1, trip point skewed low
* Wp/Wn of 1.6 puts the trip point well below the buffer's self-biased
* level, so that with no carrier the buffer reads as high here and the
* switch gate idles low.
xd1n  mid  in  vss vss sky130_fd_pr__nfet_01v8 w=5  l=0.15 nf=2 ad=0.73 as=1.45 pd=5.6  ps=11.2
xd1p  mid  in  vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.6  ps=17.2

* d2, fan-out of about 3.8 into the last stage
xd2n  out  mid vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.8
xd2p  out  mid vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.80 pd=34.4 ps=43.0

* estimated wiring, d1 to d2
cw1   mid  vss 4f

.ends scpa_driver
