* ============================================================================
* pa_off.sp : whole PA held in power-down with the carrier running
* ============================================================================

* supplies and ground through the package, one set for each copy
vdd    vdd_src    0  {vdd}
vddpa  vddpa_src  0  {vdd}
vddh   vddh_src   0  {vdd}
vddpah vddpah_src 0  {vdd}
xpkg   vdd_src  vddpa_src  vdd  vddpa  package
xpkgh  vddh_src vddpah_src vddh vddpah package
xgnd   vss  ground
xgndh  vssh ground
vpd    pd     0  {vdd}

* carriers, 0 dBm and the largest input of +3 dBm, behind 50 ohm
vrf    src    0  sin(0 0.632 2.4g)
rsrc   src    rfin 50
vrfh   srch   0  sin(0 0.89 2.4g)
rsrch  srch   rfinh 50

* IP and load
xpa    rfin  rfout  pd vdd  vddpa  vss  scpa_top
rload  rfout  0  50
xpah   rfinh rfouth pd vddh vddpah vssh scpa_top
rloadh rfouth 0  50

.include cells/scpa_top.spice
.include benches/package.spice

.save v(rfout) v(rfouth) i(vdd) i(vddpa) i(vddh) i(vddpah)

.control
set num_threads=1
tran 1p 40n 0 5p
linearize v(rfout) v(rfouth) i(vdd) i(vddpa) i(vddh) i(vddpah)

* means over the last 10 ns, 24 whole cycles
* The supply current swings by 1.6 mA at the carrier once vss sits behind its
* lead, so the run's last sample, which repeats the window's first phase, is
* left out; it alone moved the mean by about 0.1 uA. The window starts at
* 30 ns, because over 10 to 20 ns the mean was still 0.03 uA low.
let late        = time ge 30n
let first       = length(late) - mean(late)*length(late)
let last        = length(late) - 2
let supply      = -(i(vdd) + i(vddpa))
let supplyh     = -(i(vddh) + i(vddpah))
let current_ua  = 1e6*mean(supply[first, last])
let current_3dbm_ua = 1e6*mean(supplyh[first, last])
let pout_off_dbm = 10*log10(mean(v(rfout)[first, last]^2)/50/1m + 1e-30)
let pout_off_3dbm_dbm = 10*log10(mean(v(rfouth)[first, last]^2)/50/1m + 1e-30)
print current_ua current_3dbm_ua pout_off_dbm pout_off_3dbm_dbm
.endc

.end
