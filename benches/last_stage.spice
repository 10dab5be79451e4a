* ============================================================================
* last_stage.spice : core's last driver stage as the driver's bench load
* ============================================================================

* Sizes follow xlsn and xlsp in scpa_core and must be changed with them. The
* switch gate and its wiring stand as a 1.2 pF capacitor on the output.
.subckt last_stage drv vdd vss
xlsn   sw    drv  vss  vss  sky130_fd_pr__nfet_01v8 w=276 l=0.15 nf=46 ad=40.0 as=41.8 pd=289 ps=302
xlsp   sw    drv  vdd  vdd  sky130_fd_pr__pfet_01v8 w=246 l=0.15 nf=41 ad=36.5 as=36.5 pd=264 ps=264
xcsw   sw    vss  sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends last_stage
