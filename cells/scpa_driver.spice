* ============================================================================
* scpa_driver.spice : tapered inverter pair ahead of the switch
* ============================================================================

.subckt scpa_driver in out vdd vss

* d1, trip point skewed low
* Wp/Wn of 1.5 puts the trip point well below the buffer's self-biased
* level, so that with no carrier the buffer reads as high here and the
* switch gate idles low.
xd1n  mid  in  vss vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2 ad=1.16 as=2.32 pd=8.6  ps=17.2
xd1p  mid  in  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* d2, fan-out of about 3.8 into the last stage
xd2n  out  mid vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
xd2p  out  mid vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=50.3 ps=62.9

* estimated wiring, d1 to d2
cw1   mid  vss 4f

.ends scpa_driver
