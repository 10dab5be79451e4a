* ============================================================================
* buffer_drive.sp : input chain drive range and gate voltages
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
vpdh   pdh   0  0
vpdp   pdp   0  {vdd}

* -10 dBm carrier
vrfl   srcl  0     sin(0 0.2 2.4g)
rsrcl  srcl  inl   50
xbufl  inl   outl  en    vddl  0 scpa_buffer
xrestl outl  en    vdd   vddl  pa_rest

* +3 dBm carrier, enabled
vrfh   srch  0     sin(0 0.89 2.4g)
rsrch  srch  inh   50
xbufh  inh   outh  pdh   vddh  0 scpa_buffer
xresth outh  pdh   vdd   vddh  pa_rest

* +3 dBm carrier, powered down
vrfp   srcp  0     sin(0 0.89 2.4g)
rsrcp  srcp  inp   50
xbufp  inp   outp  pdp   vddp  0 scpa_buffer
xrestp outp  pdp   vdd   vddp  pa_rest

.save v(vdd) v(outl) v(xrestl.drv)
.save v(pdh) v(vddh) v(outh) v(xresth.xdrv.mid) v(xbufh.gate) v(xbufh.foot) v(xbufh.head) v(xbufh.tap)
.save v(xbufh.pdb) v(xbufh.hold) v(xbufh.bias1) v(xbufh.bias2) v(xbufh.rail)
.save v(xbufh.floor) v(xbufh.park)
.save v(pdp) v(vddp) v(outp) v(xrestp.xdrv.mid) v(xbufp.gate) v(xbufp.foot) v(xbufp.head) v(xbufp.tap)
.save v(xbufp.pdb) v(xbufp.hold) v(xbufp.bias1) v(xbufp.bias2) v(xbufp.rail)
.save v(xbufp.floor) v(xbufp.park)

.control
set num_threads=1

* carrier runs
tran 5p 20n
linearize
let supply = v(vdd)[0]
let late   = time ge 12n
let first  = length(late) - mean(late)*length(late)
let last   = length(late) - 1

* squaring at -10 dBm
let buffer     = v(outl)[first, last]
let drive      = v(xrestl.drv)[first, last]
let buffer_pct = 100*(vecmax(buffer) - vecmin(buffer))/supply
let swing_pct  = 100*(vecmax(drive) - vecmin(drive))/supply
let duty_pct   = 100*mean(drive gt supply/2)

* largest gate voltage at +3 dBm
* Every gate of the buffer and of d1 is taken against each channel and body
* terminal of its own device, over the whole run.
foreach run h p
  let n_gate  = v(xbuf{$run}.gate)
  let n_out   = v(out{$run})
  let n_foot  = v(xbuf{$run}.foot)
  let n_head  = v(xbuf{$run}.head)
  let n_tap   = v(xbuf{$run}.tap)
  let n_pd    = v(pd{$run})
  let n_pdb   = v(xbuf{$run}.pdb)
  let n_hold  = v(xbuf{$run}.hold)
  let n_bias1 = v(xbuf{$run}.bias1)
  let n_bias2 = v(xbuf{$run}.bias2)
  let n_rail  = v(xbuf{$run}.rail)
  let n_floor = v(xbuf{$run}.floor)
  let n_park  = v(xbuf{$run}.park)
  let n_mid   = v(xrest{$run}.xdrv.mid)
  let n_vdd   = v(vdd{$run})
  let n_vss   = 0*time
  let worst   = 0

  foreach node n_out n_foot n_head n_vss n_rail
    let peak = vecmax(abs(n_gate - {$node}))
    if peak > worst
      let worst = peak
    end
  end
  foreach node n_head n_rail n_tap n_gate n_hold n_vss n_pdb
    let peak = vecmax(abs(n_pd - {$node}))
    if peak > worst
      let worst = peak
    end
  end
  foreach node n_foot n_floor n_vss n_tap n_gate n_park n_rail
    let peak = vecmax(abs(n_pdb - {$node}))
    if peak > worst
      let worst = peak
    end
  end
  foreach node n_mid n_vss n_vdd n_park n_rail
    let peak = vecmax(abs(n_out - {$node}))
    if peak > worst
      let worst = peak
    end
  end

  * divider pfets, gate on drain
  let peak = vecmax(abs(n_bias1 - n_vdd))
  if peak > worst
    let worst = peak
  end
  let peak = vecmax(abs(n_bias2 - n_bias1))
  if peak > worst
    let worst = peak
  end
  let peak = vecmax(abs(n_hold - n_bias2))
  if peak > worst
    let worst = peak
  end
  let peak = vecmax(abs(n_hold))
  if peak > worst
    let worst = peak
  end

  * rail filter capacitor
  let peak = vecmax(abs(n_rail))
  if peak > worst
    let worst = peak
  end

  let gate_{$run} = worst
  let input_max_{$run} = vecmax(n_gate[first, last])
end

* figures
let gate_v      = gate_h
let gate_pd_v   = gate_p
let pd_input_v  = input_max_p
print buffer_pct swing_pct duty_pct gate_v gate_pd_v pd_input_v
.endc

.end
