* ============================================================================
* pa_powerup.sp : supplies ramped from 0 V with the PA powered down
* ============================================================================

* supplies and ground through the package, one set for each ramp
* The fast copy ramps in 20 ns and the slow one in 100 us. pd comes from a
* logic driver on the same rail, through 500 ohm, and stays high.
vdd    vdd_src   0  pwl(0 0 20n {vdd})
vddpa  vddpa_src 0  pwl(0 0 20n {vdd})
vpd    pd_src    0  pwl(0 0 20n {vdd})
xpkg   vdd_src vddpa_src vdd vddpa package
xgnd   vss ground
rpd    pd_src    pd    500

vdds   vdds_src   0  pwl(0 0 100u {vdd})
vddpas vddpas_src 0  pwl(0 0 100u {vdd})
vpds   pds_src    0  pwl(0 0 100u {vdd})
xpkgs  vdds_src vddpas_src vdds vddpas package
xgnds  vsss ground
rpds   pds_src    pds   500

* no carrier, the 50 ohm source at rest
rsrc   rfin   0  50
rsrcs  rfins  0  50

* IP and load
xpa    rfin  rfout  pd  vdd  vddpa  vss  scpa_top
rload  rfout  0  50
xpas   rfins rfouts pds vdds vddpas vsss scpa_top
rloads rfouts 0  50

.include cells/scpa_top.spice
.include benches/package.spice

.save v(vdd_src) v(xpa.gate) v(vss) v(xpas.gate) v(vsss) i(vdd) i(vddpa) i(vdds) i(vddpas)

.control
set num_threads=1

* Both copies start from 0 V everywhere, as at a real power-up.
tran 1n 200u 0 20n uic

* largest switch gate against the IP's own vss over the whole run
let supply = v(vdd_src)[length(time) - 1]
let gate_fast_v = vecmax(v(xpa.gate) - v(vss))
let gate_slow_v = vecmax(v(xpas.gate) - v(vsss))
let gate_peak_ratio = gate_fast_v/supply
if gate_slow_v > gate_fast_v
  let gate_peak_ratio = gate_slow_v/supply
end

* largest supply current of either copy
let fast_ma = vecmax(-1e3*(i(vdd) + i(vddpa)))
let slow_ma = vecmax(-1e3*(i(vdds) + i(vddpas)))
let supply_peak_ma = fast_ma
if slow_ma > fast_ma
  let supply_peak_ma = slow_ma
end
print gate_peak_ratio gate_fast_v gate_slow_v supply_peak_ma
.endc

.end
