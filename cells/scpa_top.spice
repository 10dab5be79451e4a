* ============================================================================
* scpa_top.spice : SelfCoupled PA, wiring of the four blocks
* ============================================================================

.subckt scpa_top rfin rfout pd vdd vddpa vss

xbuf   rfin  bufout pd  vdd  vss scpa_buffer
xdrv   bufout drv   vdd vss  scpa_driver
xcore  drv   gate   pd  drain ser tank mid trap vdd vddpa vss scpa_core
xload  vddpa drain  ser  tank mid trap rfout scpa_load

.ends scpa_top
