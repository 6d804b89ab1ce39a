* rr_opamp follower: supply current at Vcm of 0.2, 0.75 and 1.3 V, offset at 0.75 V, then power-down current
.param vcm=0.75
.param pd_level=0
xdut vdd 0 inp out out pd rr_opamp
* each DC point starts from the sizing's node voltages at the typical process, the nearest temperature and the
* nearest Vcm, and ngspice falls back to gmin stepping only where Newton's method does not settle from them;
* the control section sets the temperature from .temp
.param nodeset_temperature=27
.include $ROOT/build/nodesets/rr_opamp.spice
* a first guess near the solution stops Newton's method within reltol of it: at the default 1e-3 the DC point
* of tt_hot at Vcm = 0.2 V ended 0.4 mV off on vrefp, 1 % in the PMOS tail's current
.option reltol=1e-4
vsup vdd 0 {vdd}
vpd pd 0 {pd_level}
vinp inp 0 {vcm}
cl out 0 10p
.csparam supply={vdd}

.control
set num_threads=1
* without .temp, ngspice's 27 C and the parameter's default agree
if $?temp
  alterparam nodeset_temperature=$temp
end
foreach level 0.2 0.75 1.3
  alterparam vcm=$level
  reset
  op
  let idd_ua = -i(vsup) * 1e6
  print idd_ua
  * the offset row is a statistic over samples, so it takes one value of each run
  if $level = 0.75
    let vos_mv = (v(out) - v(inp)) * 1e3
    print vos_mv
  end
end

* power-down with the input at VDD/2
let half = supply / 2
alterparam vcm=$&half
alterparam pd_level=$&supply
reset
op
let ipd_na = -i(vsup) * 1e9
print ipd_na
.endc
.end
