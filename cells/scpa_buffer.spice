* ============================================================================
* scpa_buffer.spice : self-biased input buffer ahead of the driver
* ============================================================================

.subckt scpa_buffer in out pd vdd vss

* coupling capacitor, bottom plate on the pad side
* About 1 pF, so that about 90% of the pad swing reaches the gate.
xcc   gate in   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* inverter, trip point skewed high
* Wp/Wn of 8 puts the idle level about 100 mV above d1's trip point at
* typical, so that with no carrier the switch gate idles low.
xmn   out  gate foot vss sky130_fd_pr__nfet_01v8 w=12  l=0.15 nf=6  ad=1.74 as=2.32 pd=13.7 ps=18.3
xmp   out  gate head vdd sky130_fd_pr__pfet_01v8 w=96  l=0.15 nf=24 ad=13.9 as=15.1 pd=103  ps=112

* footer and header, cut by pd
* The header is twice the inverter pfet, so that it takes little of the skew.
* The footer is twice the inverter nfet.
xfn   foot pdb  vss  vss sky130_fd_pr__nfet_01v8 w=24  l=0.15 nf=6  ad=3.48 as=4.64 pd=25.7 ps=34.3
xhp   head pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=32 ad=27.8 as=29.6 pd=201  ps=214

* feedback resistor, about 4 kohm
* Sets the bias settling time with the coupling capacitor (about 5 ns).
xrf   out  tap  vss      sky130_fd_pr__res_high_po w=0.69 l=7.5

* feedback switch, open in power-down
xsn   tap  pdb  gate vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsp   tap  pd   gate vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58

* power-down hold, input low and output high
xkn   gate pd   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp   out  pdb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pd inverter
xin   pdb  pd   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip   pdb  pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends scpa_buffer
