* ============================================================================
* pa.sp : whole PA from power-down through steady state and back
* ============================================================================

* supplies and ground through the package
vdd    vdd_src   0  {vdd}
vddpa  vddpa_src 0  {vdd}
xpkg   vdd_src vddpa_src vdd vddpa package
xgnd   vss ground

* power-down, released at 1 ns and asserted again at 60 ns
* pd comes from a logic driver on the same rail, through 200 ohm. From an
* ideal source, the header's gate would tie vdd to the board at RF.
vpd    pd_src 0  pwl(0 {vdd} 1n {vdd} 1.1n 0 60n 0 60.1n {vdd})
rpd    pd_src pd 200

* carrier, 0 dBm available behind 50 ohm
vrf    src    0  sin(0 0.632 2.4g)
rsrc   src    sense 50
vsense sense  rfin  0

* IP and load
xpa    rfin rfout pd vdd vddpa vss metered_top
rload  rfout  0  50

* The blocks are wired as in scpa_top, with a 0 V source at each of the
* core's drain, vdd and vss ports to measure the current that its exits carry.
.subckt metered_top rfin rfout pd vdd vddpa vss
xbuf   rfin   bufout pd  vdd  vss scpa_buffer
xdrv   bufout drv    vdd vss  scpa_driver
xcore  drv    gate   pd  core_drain ser tank mid trap core_vdd vddpa core_vss scpa_core
xload  vddpa  drain  ser tank mid trap rfout scpa_load
vdrain drain  core_drain 0
vcvdd  vdd    core_vdd   0
vcvss  vss    core_vss   0
.ends metered_top

.include cells/scpa_buffer.spice
.include cells/scpa_driver.spice
.include cells/scpa_load.spice
.include benches/package.spice

.save v(rfout) v(xpa.drain) v(xpa.gate) v(pd) v(rfin) v(vdd) v(vss) v(vddpa) i(vsense) i(vdd) i(vddpa)
.save i(v.xpa.vdrain) i(v.xpa.vcvdd) i(v.xpa.vcvss)
.save @r.xpa.xload.r1[i] @r.xpa.xload.r2[i] @r.xpa.xload.rtk[i] @r.xpa.xload.rt[i] @r.xpa.xload.rm[i]
.save v(xpa.xload.x1) v(xpa.xload.x2) v(xpa.xload.x5) v(xpa.xload.x3) v(xpa.xload.x4)
.save v(xpa.ser) v(xpa.tank) v(xpa.trap)

.control
set num_threads=1
tran 1p 62n 0 2p
write pa.raw
.endc

.end
