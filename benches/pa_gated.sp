* ============================================================================
* pa_gated.sp : PA enabled with no carrier before and after a burst
* ============================================================================

* supplies and ground through the package
vdd    vdd_src   0  {vdd}
vddpa  vddpa_src 0  {vdd}
xpkg   vdd_src vddpa_src vdd vddpa package
xgnd   vss ground

* power-down from a logic driver on the same rail, 500 ohm and 200 ps edges
* Released at 2 ns and asserted again at 100 ns.
vpd    pd_src 0  pwl(0 {vdd} 2n {vdd} 2.2n 0 100n 0 100.2n {vdd})
rpd    pd_src pd 500

* carrier burst from 15 ns to 45 ns, 0 dBm available behind 50 ohm
* The second source cancels the first exactly, because the burst is a whole
* number of cycles long (72).
vrfon  src    mid  sin(0 0.632 2.4g 15n)
vrfoff mid    0    sin(0 0.632 2.4g 45n 0 180)
rsrc   src    rfin 50

* a small part of the pad's capacitance to the board
* Without it ngspice's first time steps collapse at tt once vss sits behind
* its lead. It is a numerical aid, not a pad model.
cpad   rfin   0    20f

* IP and load
xpa    rfin rfout pd vdd vddpa vss scpa_top
rload  rfout  0  50

.include cells/scpa_top.spice
.include benches/package.spice

.save v(vdd) v(vss) v(xpa.drain) i(vdd) i(vddpa)

.control
set num_threads=1
tran 1p 102n 0 2p
linearize v(vdd) v(vss) v(xpa.drain) i(vdd) i(vddpa)
let supply = v(vdd)[0]

* supply power with no carrier, 10-15 ns and 80-100 ns
* The vddpa rail rings through its bond wire for tens of ns after the burst
* (about 150 mA at first at ff_cold, decaying over some 10 ns), and its mean
* over a few periods reads as mW of power. The second window therefore starts
* 35 ns after the burst and spans 20 ns.
let power  = -1e3*supply*(i(vdd) + i(vddpa))
let before = (time ge 10n) & (time lt 15n)
let after  = (time ge 80n) & (time lt 100n)
let before_mw = mean(power*before)/mean(before)
let after_mw  = mean(power*after)/mean(after)
let idle_mw = before_mw
if after_mw > before_mw
  let idle_mw = after_mw
end

* drain peak from release to the end
let enabled = time ge 2.1n
let vds_peak_ratio = vecmax((v(xpa.drain) - v(vss))*enabled)/supply
print idle_mw before_mw after_mw vds_peak_ratio
.endc

.end
