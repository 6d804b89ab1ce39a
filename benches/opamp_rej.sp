* rr_opamp rejection at 1 kHz: CMRR at Vcm of 0.2, 0.75 and 1.3 V, then PSRR from VDD and from VSS
.param vcm=0.75
.param cm_ac=1 vdd_ac=0 vss_ac=0
xdut vdd vss inp inn out pd rr_opamp
* each DC point starts from the sizing's node voltages at the typical process, the nearest temperature and the
* nearest Vcm, and ngspice falls back to gmin stepping only where Newton's method does not settle from them;
* the control section sets the temperature from .temp
.param nodeset_temperature=27
.include $ROOT/build/nodesets/rr_opamp.spice
* a first guess near the solution stops Newton's method within reltol of it: at the default 1e-3 the DC point
* of tt_hot at Vcm = 0.2 V ended 0.4 mV off on vrefp, 1 % in the PMOS tail's current
.option reltol=1e-4
vsup vdd 0 dc {vdd} ac {vdd_ac}
vneg vss 0 dc 0 ac {vss_ac}
vpd pd 0 0
cl out 0 10p

* equal sources at both inputs of the follower, so that only the common-mode error reaches OUT
vinp inp 0 dc {vcm} ac {cm_ac}
vfb inn out dc 0 ac {cm_ac}

.control
set num_threads=1
* without .temp, ngspice's 27 C and the parameter's default agree
if $?temp
  alterparam nodeset_temperature=$temp
end
foreach level 0.2 0.75 1.3
  alterparam vcm=$level
  reset
  ac lin 1 1k 1k
  let cmrr_db = -db(v(out))
  print cmrr_db
end

alterparam vcm=0.75
alterparam cm_ac=0
alterparam vdd_ac=1
reset
ac lin 1 1k 1k
let psrr_db = -db(v(out))
print psrr_db

alterparam vdd_ac=0
alterparam vss_ac=1
reset
ac lin 1 1k 1k
let psrr_db = -db(v(out))
print psrr_db
.endc
.end
