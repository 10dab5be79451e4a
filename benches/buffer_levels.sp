* ============================================================================
* buffer_levels.sp : input buffer idle level and power-down current
* ============================================================================

* driver, core, load and package behind each buffer
* Every copy of the chain has its own package, so that no copy rings another.
* The IP rail is a port, so that a buffer can take it through a 0 V source
* where its own current is read.
.subckt pa_rest in pd supply vdd
xpkg   supply supply vdd   vddpa package
xdrv   in     drv   vdd    0     scpa_driver
xcore  drv    gate  pd     drain ser   tank mid trap vdd vddpa 0 scpa_core
xload  vddpa  drain ser    tank  mid   trap  rfout scpa_load
rload  rfout  0     50
.ends pa_rest

.include cells/scpa_buffer.spice
.include cells/scpa_driver.spice
.include cells/scpa_core.spice
.include cells/scpa_load.spice
.include benches/package.spice

* supplies and pd levels
vdd    vdd   0  {vdd}
ven    en    0  0
vdis   dis   0  {vdd}
* idle, no carrier
* The shift source sits between buffer and driver, so a search over it finds
* the driver's trip point while the buffer stays at its own idle level. The
* trip point is where the switch gate rises through VDD/2, the state that
* matters at idle. It lies above d1's own trip point, where d1's output
* equals its input, because the gates after d1 turn before d1's output has
* fallen far: at ff, 85 C and 1.98 V the two were 36 mV apart.
rsrci  0     ini   50
vidle  vddi  vbufi 0
xbufi  ini   outi  en    vbufi 0 scpa_buffer
vshift dini  outi  dc 0
xresti dini  en    vdd   vddi  pa_rest

* power-down, no carrier
rsrco  0     ino   50
voff   vddo  vbufo 0
xbufo  ino   outo  dis   vbufo 0 scpa_buffer
xresto outo  dis   vdd   vddo  pa_rest

.control
set num_threads=1
* idle level and power-down current
op
let supply  = v(vdd)
let idle_v  = v(outi)
let bias_v  = v(xbufi.gate)
let idle_ua = 1e6*i(vidle)
let pd_na   = 1e9*i(voff)

* driver trip point
* Bisected on a 1 mV grid from -600 mV to 300 mV, one operating point a step.
* A DC sweep needs gmin stepping at every point at ff_cold, where the core's
* last stage idles with its output at ground, and then takes minutes. The
* shift is kept in mV in shell variables, because every op opens a new plot.
set low  = -600
set high = 300
alter vshift dc = 0.3
op
let below = v(xresti.gate) gt 0.5*v(vdd)
if below
  set low = 300
else
  alter vshift dc = -0.6
  op
  let below = v(xresti.gate) gt 0.5*v(vdd)
  if below eq 0
    set low  = -601
    set high = -600
  end
end
let span = $high - $low
while span > 1
  let step = floor(($low + $high)/2)
  let volts = step/1000
  set step = "$&step"
  alter vshift dc = $&volts
  op
  let below = v(xresti.gate) gt 0.5*v(vdd)
  if below
    set low = $step
  else
    set high = $step
  end
  let span = $high - $low
end
alter vshift dc = 0

* figures
let margin_mv   = -1*$low
let idle_v      = op1.idle_v
let bias_v      = op1.bias_v
let idle_ua     = op1.idle_ua
let pd_na       = op1.pd_na
print idle_v bias_v margin_mv idle_ua pd_na
.endc

.end
