* ============================================================================
* load_z.sp : load network impedance seen from the switch drain
* ============================================================================

* supplies and ground through the package, switch held off
* The network is the one that the model's drain impedance check simulates.
vdd    vdd_src   0  {vdd}
vddpa  vddpa_src 0  {vdd}
xpkg   vdd_src vddpa_src vdd vddpa package
xgnd   vss ground
vpd    pd_src 0    0
rpd    pd_src pd   200
vdrv   drv    vdd  0
vg     gate   vss  0

* whole network, test current into the drain
idrain 0      drain dc 0 ac 1
xcore  drv gate pd drain ser tank mid trap vdd vddpa vss scpa_core
xload  vddpa drain ser tank mid trap rfout scpa_load
rload  rfout  0  50

* shunt capacitance alone, on the bench supplies
* A second core with its network nodes grounded. The 1 Mohm holds its drain
* at the supply, as L1 does in the network, so that the switch's drain
* capacitance is taken at the same bias. Its vss is node 0 without the lead,
* because this reading is of the capacitance itself.
vdrvs  drvs   0  {vdd}
ishunt 0      dshunt dc 0 ac 1
xshunt drvs gshunt pd dshunt 0 0 0 0 vdd_src vddpa_src 0 scpa_core
rbias  dshunt vddpa_src 1meg

* feed winding alone, on the bench supplies
* A second load with the series branch left open behind the tank, so that
* the drain sees L1 with its winding capacitance and no package.
ifeed  0      dfeed dc 0 ac 1
xfeed  vddpa_src dfeed sfeed tfeed mfeed pfeed ofeed scpa_load
rfeed  ofeed  0  50

.include benches/package.spice

.control
set num_threads=1
ac lin 3 2.4g 7.2g
let omega = 2*pi*2.4g

* drain reading
let z_f0_re    = real(v(drain)[0])
let z_f0_im    = imag(v(drain)[0])
let z_2f0_ohm  = abs(v(drain)[1])
let z_3f0_ohm  = abs(v(drain)[2])

* shunt capacitance and feed inductance at f0
let csh_ff = 1e15*imag(1/v(dshunt)[0])/omega
let l1_nh  = -1e9/(omega*imag(1/v(dfeed)[0]))

* series branch, shunt capacitance and L1 taken out
let branch = 1/(1/v(drain) - 1/v(dshunt) - 1/v(dfeed))
let branch_f0_re   = real(branch[0])
let branch_f0_im   = imag(branch[0])
let branch_2f0_re  = real(branch[1])
let branch_2f0_im  = imag(branch[1])
let branch_3f0_re  = real(branch[2])
let branch_3f0_im  = imag(branch[2])

* drain at 2f0 against the shunt capacitance and L1 alone
let alone = 1/(1/v(dshunt) + 1/v(dfeed))
let open_2f0_pct = 100*(abs(v(drain)[1])/abs(alone[1]) - 1)

print z_f0_re z_f0_im z_2f0_ohm z_3f0_ohm csh_ff l1_nh
print branch_f0_re branch_f0_im branch_2f0_re branch_2f0_im branch_3f0_re branch_3f0_im
print open_2f0_pct
.endc

.end
