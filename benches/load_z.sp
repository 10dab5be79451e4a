* ============================================================================
* load_z.sp : load network impedance seen from the switch drain
* ============================================================================

* supplies, switch held off
vdd    vdd    0  {vdd}
vddpa  vddpa  0  {vdd}
vpd    pd     0  0
vdrv   drv    0  {vdd}

* test current into the drain
idrain 0      drain dc 0 ac 1

* core capacitors, switch and load network
xcore  drv gate pd drain ser tank mid trap vdd vddpa 0 scpa_core
xload  vddpa drain ser tank mid trap rfout scpa_load
rload  rfout  0  50

.control
set num_threads=1
ac lin 3 2.4g 7.2g
let z_f0_re    = real(v(drain)[0])
let z_f0_im    = imag(v(drain)[0])
let z_2f0_ohm  = abs(v(drain)[1])
let z_3f0_ohm  = abs(v(drain)[2])
print z_f0_re z_f0_im z_2f0_ohm z_3f0_ohm
.endc

.end
