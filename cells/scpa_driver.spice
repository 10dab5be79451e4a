* ============================================================================
* scpa_driver.spice : tapered inverter pair ahead of the switch
* ============================================================================

.subckt scpa_driver in out vdd vss

* d1, Wp/Wn of 3
* Sized at about half of d2's width, so that its rising edge can charge
* d2 within half a carrier cycle at ss_hot. The idle margin over its trip
* point is set in the buffer.
xd1n  mid  in  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4  ad=2.32 as=3.48 pd=17.2 ps=25.7
xd1p  mid  in  vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* d2, fan-out of about 4 into the last stage
xd2n  out  mid vss vss sky130_fd_pr__nfet_01v8 w=42  l=0.15 nf=6  ad=6.09 as=8.12 pd=43.7 ps=58.3
xd2p  out  mid vdd vdd sky130_fd_pr__pfet_01v8 w=84  l=0.15 nf=12 ad=12.2 as=14.2 pd=87.5 ps=102

* estimated wiring, d1 to d2
cw1   mid  vss 4f

.ends scpa_driver
