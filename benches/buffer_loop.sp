* ============================================================================
* buffer_loop.sp : input buffer feedback loop gain and phase margin
* ============================================================================

* Middlebrook double injection at the body of the feedback resistor. Both
* probes are current sources on the cell's inner nets, because a series
* source cannot be placed inside the cell. A floating current across the
* resistor body is its Thevenin twin, a series voltage of that current times
* the body resistance, so the body resistance is measured first at a DC
* operating point, as the voltage across it over its own current. Part of a
* DC test current leaves through the offset resistor, so the injected
* current alone would give a wrong value.

* supplies and ground through the package
vdd    vdd_src   0  {vdd}
vddpa  vddpa_src 0  {vdd}
xpkg   vdd_src vddpa_src vdd vddpa package
xgnd   vss ground

* enabled, pad behind 50 ohm
vpd    pd     0  0
vrf    src    0  0
rsrc   src    rfin 50

* IP and load
xpa    rfin rfout pd vdd vddpa vss scpa_top
rload  rfout  0  50

.include cells/scpa_top.spice
.include benches/package.spice

* probes
iseries  xpa.xbuf.xrf.rb  xpa.xbuf.tap     dc 1u ac 0
ishunt   vss              xpa.xbuf.xrf.rb  dc 0  ac 0

.control
set num_threads=1

* body resistance
op
let rbody = (v(xpa.xbuf.xrf.rb) - v(xpa.xbuf.tap))/@r.xpa.xbuf.xrf.rbody[i]
alter @iseries[dc] = 0

* voltage injection
alter @iseries[acmag] = 1
ac dec 40 100k 20g
let vreturn = v(xpa.xbuf.xrf.rb)
let vsent   = v(xpa.xbuf.xrf.rb) + op1.rbody

* current injection
alter @iseries[acmag] = 0
alter @ishunt[acmag]  = 1
ac dec 40 100k 20g
let isent   = (v(xpa.xbuf.xrf.rb) - v(xpa.xbuf.tap))/op1.rbody
let ireturn = 1 - isent

* loop gain
let tv    = -ac1.vreturn/ac1.vsent
let ti    = ireturn/isent
let loop  = (tv*ti - 1)/(tv + ti + 2)
let gain  = db(loop)
let phase = 180/pi*cph(loop)

* unity-gain crossing
* Found by sign change on the swept points, so that a loop with no crossing
* prints a phase margin of zero instead of a stale measure.
let n     = length(gain)
let above = gain gt 0
let cross = mean(above)*n - 1
let pm_deg   = 0
let ugf_mhz  = 0
let dc_db    = gain[0]
if cross ge 0
  if cross < n - 1
    let next    = cross + 1
    let share   = gain[cross]/(gain[cross] - gain[next])
    let pm_deg  = 180 + phase[cross] + share*(phase[next] - phase[cross])
    let ugf_mhz = real(frequency[cross])/1e6
  end
end
print pm_deg ugf_mhz dc_db
.endc

.end
