* ============================================================================
* pin_sweep_cells.spice : netlist of signoff with the core extracted
* ============================================================================

* The cells of bench pin_sweep
* scpa_core, extracted by Magic
.subckt scpa_core drv gate pd drain ser mid trap vdd vddpa vss
.ends
* scpa_buffer
.subckt scpa_buffer in out pd vdd vss
.ends
* scpa_driver
.subckt scpa_driver in out vdd vss
.ends
* scpa_load
.subckt scpa_load vddpa drain ser mid trap rfout
.ends
