* ============================================================================
* buffer_start.sp : input buffer bias settling after power-down release
* ============================================================================

* supplies through the package
* The buffer takes its rail through a 0 V source, so that its own current
* can be read apart from the driver and the last stage.
vdd    vdd_src   0  {vdd}
vddpa  vddpa_src 0  {vdd}
xpkg   vdd_src vddpa_src vdd vddpa package
vbuf   vdd    vbuf  0
vpd    pd     0  pwl(0 {vdd} 1n {vdd} 1.1n 0)

* carrier, 0 dBm behind 50 ohm
vrf    src    0  sin(0 0.632 2.4g)
rsrc   src    rfin 50

* buffer, driver, core and load
xbuf   rfin   out   pd    vbuf  0     scpa_buffer
xdrv   out    drv   vdd   0     scpa_driver
xcore  drv    gate  pd    drain ser   tank mid  trap vdd vddpa 0 scpa_core
xload  vddpa  drain ser   tank  mid   trap  rfout scpa_load
rload  rfout  0     50

.include cells/scpa_buffer.spice
.include cells/scpa_driver.spice
.include cells/scpa_core.spice
.include cells/scpa_load.spice
.include benches/package.spice

.save v(xbuf.gate) v(drv) v(vdd_src) i(vbuf)

.control
set num_threads=1

tran 8.3333p 40n

* carrier-cycle means of the gate
* The run is resampled at 50 points a cycle, so a sliding mean over one
* cycle is the difference of the running integral 50 points apart.
linearize v(xbuf.gate) v(drv) v(vdd_src) i(vbuf)
let period    = 1/2.4g
let points    = 50
let n         = length(time)
let supply    = v(vdd_src)[n-1]
let ends      = time[points, n-1]
let integral  = integ(v(xbuf.gate))
let bias      = (integral[points, n-1] - integral[0, n-1-points])/period
let final     = bias[length(bias) - 1]

* settling time, tolerance 2% of VDD
let release   = 1.05n
let tolerance = 0.02*supply
let outside   = abs(bias - final) gt tolerance
let settle    = vecmax(outside*ends) - release
if settle < 0
  let settle = 0
end

* Count a run as never settled when its final bias lies outside the middle
* half of the supply, because an input node stuck near a rail looks flat.
if abs(final - supply/2) > supply/4
  let settle = time[n-1] - release
end

* figures over the last 10 ns
let tail      = n - 1200
let high      = v(drv) gt supply/2
let settle_ns = settle*1e9
let bias_v    = final
let duty_pct  = 100*mean(high[tail, n-1])
let power_mw  = 1e3*supply*mean(i(vbuf)[tail, n-1])
print settle_ns bias_v duty_pct power_mw
.endc

.end
