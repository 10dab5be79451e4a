* ============================================================================
* scpa_buffer.spice : self-biased input buffer ahead of the driver
* ============================================================================

.subckt scpa_buffer in out pd vdd vss

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------

* coupling capacitor, bottom plate on the pad side
* About 0.65 pF. The gate keeps about 80% of the pad swing, and the small
* value lets the power-down hold attenuate the carrier.
xcc   gate in   sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* inverter, low-threshold devices
* With standard devices the inverter self-biased only just above the sum of
* its thresholds at ss_cold and had no gain left at 2.4 GHz, so a -10 dBm
* carrier did not reach the switch. Wp/Wn of 4 keeps the trip point near
* mid-supply. The pfet is at its 0.35 um minimum length.
xmn   out  gate foot vss  sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=5  ad=3.48  as=3.48  pd=25.7  ps=25.7
xmp   out  gate head rail sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=20 ad=11.6  as=12.8  pd=85.8  ps=94.4

* footer and header, cut by pd
xfn   foot pdb  floor vss  sky130_fd_pr__nfet_01v8 w=48  l=0.15 nf=12 ad=6.96  as=8.12  pd=51.5  ps=60.1
xhp   head pd   rail  rail sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=32 ad=27.8  as=29.6  pd=201   ps=214

* ----------------------------------------------------------------------------
* Filtered rails
* ----------------------------------------------------------------------------

* supply filter, about 43 ohm and 28 pF
* Above the bias loop's bandwidth the inverter amplifies its own supply. Fed
* straight from vdd, its output moved 3.9 times the vdd ripple at 550 MHz,
* which closed a loop through the bond wire, d1 and the last stage and kept
* the switch gate toggling after a burst. Through the filter it moves 0.44
* times the ripple, less than d1's trip point does. The resistor and the
* closed pd switch make up the 43 ohm at tt.
xrs   vdd   feed  vss      sky130_fd_pr__res_high_po w=5.73 l=1 m=4
xrp   rail  cut   feed feed sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.9 pd=339 ps=349
xcr   vss   rail  vss vss  sky130_fd_pr__nfet_01v8 w=300 l=4 nf=30 ad=43.5 as=46.4 pd=309 ps=329 m=3

* rail keeper, about 500 kohm
* In power-down the switch is open and the divider's current flows through
* the keeper, so the rail sits a few millivolts below vdd. Tied to vdd, the
* rail took the carrier residue above the 1.98 V supply at ff_cold.
xrk   feed  rail  vss      sky130_fd_pr__res_high_po w=0.35 l=500

* slow opening of the pd switch
* The switch gate follows pd through 100 kohm and is pulled down by pdb on
* release. An abrupt opening cut the rail's recharge current on the pd edge
* and made the bond wire ring higher on vdd.
xrd   pd    cut   vss      sky130_fd_pr__res_high_po w=0.35 l=100
xrn   cut   pdb   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ground filter, about 43 ohm and 10 pF
* Lifts the low level of the output by the inverter current times 43 ohm, so
* that d1's pfet stays within 1.98 V when vdd rings above its level at
* ff_cold. The two equal drops also keep the trip point at mid-supply.
xrg   floor vss   vss      sky130_fd_pr__res_high_po w=5.73 l=1 m=3
xcg   floor vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* decoupling at the inverter
* In power-down the on pfet couples the gate ripple onto head and out, so
* head carries 2 pF and foot 0.8 pF to keep both within the rails.
xchd  head  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcfd  foot  vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
* Bias loop
* ----------------------------------------------------------------------------

* feedback resistor, about 4 kohm
* Sets the bias settling time with the gate capacitance.
xrf   out  tap  vss      sky130_fd_pr__res_high_po w=0.69 l=7.5

* offset resistor, about 70 kohm to the footer
* Its current through the feedback resistor lifts the idle output above the
* driver's trip point, so that with no carrier the switch gate idles low.
* Both resistors are the same poly, so the offset tracks the trip point over
* corners. That trip point is where the gates after d1 turn: at 85 C and
* 1.98 V d1's gain is about 6, and 100 kohm left 15 mV of margin at ff, with
* d1, the delay and the NAND drawing 12.5 mW in their linear region at idle.
* 70 kohm gives 28 mV there; a larger offset shortens d1's high time at
* -10 dBm at ss_cold, where 45 kohm took the driver swing below 90% of VDD.
xro   tap  foot vss      sky130_fd_pr__res_high_po w=0.35 l=70

* feedback switch, open in power-down
* The nfet is small because its gate is pdb, which must not be kicked above
* the rail by the output swing.
xsn   tap  pdb  gate vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xsp   tap  pd   gate rail sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Power-down hold, input low and output high
* ----------------------------------------------------------------------------

* input hold
* The gate is switched onto a 2.6 pF capacitor held at VDD/4, not onto
* ground. Against the 0.65 pF coupling capacitor this cuts the carrier at
* the gate to about a third, and the positive level keeps the residue from
* swinging below ground, where every gate tied to a rail would see more than
* VDD. VDD/4 is below the trip point, so the soft start is kept.
xkn   gate pd   hold vss sky130_fd_pr__nfet_01v8 w=100  l=0.15 nf=20 ad=14.5  as=16.0  pd=106   ps=116
xch   hold vss  sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* VDD/4 divider
* Four equal diode-connected pfets, each with its body on its source, split
* the rail evenly. They draw about 50 nA at typical, enough to hold the
* node against the leakage of the open feedback switch at 85 C. The same
* current sets the drops across the rail keeper and the pdb lift.
xb1   bias1 bias1 rail  rail  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58
xb2   bias2 bias2 bias1 bias1 sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58
xb3   hold  hold  bias2 bias2 sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58
xb4   lift  lift  hold  hold  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58 ps=8.58

* output park, a switch and a diode
* The diode parks the output below the rail. Parked at the rail, the carrier
* residue on the output rose above 1.98 V at ff_cold.
xkp   park pdb  rail rail sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xkd   out  out  park rail sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* pd inverter
* ----------------------------------------------------------------------------

* The 8 um pfet holds pdb at the rail against the footer's gate coupling, and
* the 8 um nfet holds it at the lift against the carrier residue in power-down.
xin   pdb  pd   lift vss  sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.2
xip   pdb  pd   rail rail sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.2

* pdb lift, about 500 kohm and 2 pF
* The divider's current lifts the low level of pdb a few millivolts above
* vss. At ground, the carrier residue coupled onto pdb took it below vss,
* and pd at 1.98 V then stood more than 1.98 V above it.
xrl   lift  vss   vss      sky130_fd_pr__res_high_po w=0.35 l=500
xcl   lift  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends scpa_buffer
