* ============================================================================
* buffer_levels.sp : input buffer idle level, drive range and power-down
* ============================================================================

* load of the driver, the core's last stage
.include benches/last_stage.spice

* supplies and pd levels
vdd    vdd   0  {vdd}
vidle  vidle 0  {vdd}
voff   voff  0  {vdd}
ven    en    0  0
vdis   dis   0  {vdd}
vpdh   pdh   0  0
vpdp   pdp   0  {vdd}

* idle, no carrier
* The shift source sits between buffer and driver, so a DC sweep of it finds
* d1's trip point while the buffer stays at its own idle level.
rsrci  0     ini  50
xbufi  ini   outi en   vidle 0 scpa_buffer
vshift dini  outi dc 0
xdrvi  dini  drvi vdd  0     scpa_driver
xlasti drvi  vdd  0    last_stage

* power-down, no carrier
rsrco  0     ino  50
xbufo  ino   outo dis  voff  0 scpa_buffer
xdrvo  outo  drvo vdd  0     scpa_driver
xlasto drvo  vdd  0    last_stage

* -10 dBm carrier
vrfl   srcl  0    sin(0 0.2 2.4g)
rsrcl  srcl  inl  50
xbufl  inl   outl en   vdd   0 scpa_buffer
xdrvl  outl  drvl vdd  0     scpa_driver
xlastl drvl  vdd  0    last_stage

* +3 dBm carrier, enabled
vrfh   srch  0    sin(0 0.89 2.4g)
rsrch  srch  inh  50
xbufh  inh   outh pdh  vdd   0 scpa_buffer
xdrvh  outh  drvh vdd  0     scpa_driver
xlasth drvh  vdd  0    last_stage

* +3 dBm carrier, powered down
vrfp   srcp  0    sin(0 0.89 2.4g)
rsrcp  srcp  inp  50
xbufp  inp   outp pdp  vdd   0 scpa_buffer
xdrvp  outp  drvp vdd  0     scpa_driver
xlastp drvp  vdd  0    last_stage

.save v(vdd) v(outi) v(dini) v(xdrvi.mid) v(xbufi.gate) i(vidle) i(voff) v(outl) v(drvl)
.save v(pdh) v(outh) v(xdrvh.mid) v(xbufh.gate) v(xbufh.foot) v(xbufh.head) v(xbufh.tap)
.save v(xbufh.pdb) v(xbufh.hold) v(xbufh.bias1) v(xbufh.bias2)
.save v(pdp) v(outp) v(xdrvp.mid) v(xbufp.gate) v(xbufp.foot) v(xbufp.head) v(xbufp.tap)
.save v(xbufp.pdb) v(xbufp.hold) v(xbufp.bias1) v(xbufp.bias2)

.control
set num_threads=1

* idle level and power-down current
op
let supply  = v(vdd)
let idle_v  = v(outi)
let bias_v  = v(xbufi.gate)
let idle_ua = -1e6*i(vidle)
let pd_na   = -1e9*i(voff)

* d1 trip point
* Counted from the swept points, so that no failed measure can leave a value.
dc vshift -0.6 0.3 1m
let below     = v(xdrvi.mid) gt v(dini)
let trip      = -0.6 + 1m*(mean(below)*length(below) - 1)
let margin_mv = -1e3*trip

* carrier runs
tran 5p 20n
linearize
let supply = op1.supply
let late   = time ge 12n
let first  = length(late) - mean(late)*length(late)
let last   = length(late) - 1

* squaring at -10 dBm
let buffer     = v(outl)[first, last]
let drive      = v(drvl)[first, last]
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
  let n_mid   = v(xdrv{$run}.mid)
  let n_vdd   = v(vdd)
  let n_vss   = 0*time
  let worst   = 0

  foreach node n_out n_foot n_head n_vss n_vdd
    let peak = vecmax(abs(n_gate - {$node}))
    if peak > worst
      let worst = peak
    end
  end
  foreach node n_head n_vdd n_tap n_gate n_hold n_vss n_pdb
    let peak = vecmax(abs(n_pd - {$node}))
    if peak > worst
      let worst = peak
    end
  end
  foreach node n_foot n_vss n_tap n_gate n_out n_vdd
    let peak = vecmax(abs(n_pdb - {$node}))
    if peak > worst
      let worst = peak
    end
  end
  foreach node n_mid n_vss n_vdd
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

  let gate_{$run} = worst
  let input_max_{$run} = vecmax(n_gate[first, last])
end

* figures
let idle_v      = op1.idle_v
let bias_v      = op1.bias_v
let idle_ua     = op1.idle_ua
let pd_na       = op1.pd_na
let margin_mv   = dc1.margin_mv
let gate_v      = gate_h
let gate_pd_v   = gate_p
let pd_input_v  = input_max_p
print idle_v bias_v margin_mv idle_ua pd_na buffer_pct swing_pct duty_pct gate_v gate_pd_v pd_input_v
.endc

.end
