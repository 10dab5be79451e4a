* ============================================================================
* buffer_levels.sp : input buffer idle level, drive range and power-down
* ============================================================================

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
xloadi drvi  0    sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9

* power-down, no carrier
rsrco  0     ino  50
xbufo  ino   outo dis  voff  0 scpa_buffer
xdrvo  outo  drvo vdd  0     scpa_driver
xloado drvo  0    sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9

* -10 dBm carrier
vrfl   srcl  0    sin(0 0.2 2.4g)
rsrcl  srcl  inl  50
xbufl  inl   outl en   vdd   0 scpa_buffer
xdrvl  outl  drvl vdd  0     scpa_driver
xloadl drvl  0    sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9

* +3 dBm carrier, enabled
vrfh   srch  0    sin(0 0.89 2.4g)
rsrch  srch  inh  50
xbufh  inh   outh pdh  vdd   0 scpa_buffer
xdrvh  outh  drvh vdd  0     scpa_driver
xloadh drvh  0    sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9

* +3 dBm carrier, powered down
vrfp   srcp  0    sin(0 0.89 2.4g)
rsrcp  srcp  inp  50
xbufp  inp   outp pdp  vdd   0 scpa_buffer
xdrvp  outp  drvp vdd  0     scpa_driver
xloadp drvp  0    sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9

.save v(vdd) v(pdh) v(pdp) v(outi) v(dini) v(xdrvi.mid) i(vidle) i(voff) v(outl) v(drvl)
.save v(outh) v(xbufh.gate) v(xbufh.foot) v(xbufh.head) v(xbufh.tap) v(xbufh.pdb)
.save v(outp) v(xbufp.gate) v(xbufp.foot) v(xbufp.head) v(xbufp.tap) v(xbufp.pdb)

.control

* idle level and power-down current
op
let supply  = v(vdd)
let idle_v  = v(outi)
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
linearize v(vdd) v(pdh) v(pdp) v(outl) v(drvl) v(outh) v(xbufh.gate) v(xbufh.foot) v(xbufh.head) v(xbufh.tap) v(xbufh.pdb) v(outp) v(xbufp.gate) v(xbufp.foot) v(xbufp.head) v(xbufp.tap) v(xbufp.pdb)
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
* Each gate of the cell is paired with its channel terminals, and the
* running worst case is the elementwise maximum (a + b + |a - b|)/2.
foreach run h p
  let pd    = v(pd{$run})
  let gate  = v(xbuf{$run}.gate)
  let drain = v(out{$run})
  let foot  = v(xbuf{$run}.foot)
  let head  = v(xbuf{$run}.head)
  let tap   = v(xbuf{$run}.tap)
  let pdb   = v(xbuf{$run}.pdb)
  let rail  = v(vdd)
  let worst = abs(gate - drain)
  let pair  = abs(gate - foot)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(gate - head)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pdb - foot)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pdb)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pd - rail)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pd - head)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pdb - tap)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pdb - gate)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pd - tap)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pd - gate)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pdb - drain)
  let worst = (worst + pair + abs(worst - pair))/2
  let pair  = abs(pdb - rail)
  let worst = (worst + pair + abs(worst - pair))/2
  let gate_{$run} = vecmax(worst)
end

* figures
let idle_v    = op1.idle_v
let idle_ua   = op1.idle_ua
let pd_na     = op1.pd_na
let margin_mv = dc1.margin_mv
let gate_v    = gate_h
let gate_pd_v = gate_p
print idle_v margin_mv idle_ua pd_na buffer_pct swing_pct duty_pct gate_v gate_pd_v
.endc

.end
