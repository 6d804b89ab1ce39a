* rr_opamp loop gain of the unity-gain follower, GBW and phase margin at Vcm of 0.2, 0.75 and 1.3 V
.param vcm=0.75
xdut vdd 0 inp inn out pd rr_opamp
* each DC point starts from the sizing's node voltages at the typical process, the nearest temperature and the
* nearest Vcm, and ngspice falls back to gmin stepping only where Newton's method does not settle from them;
* the control section sets the temperature from .temp
.param nodeset_temperature=27
.include $ROOT/build/nodesets/rr_opamp.spice
* a first guess near the solution stops Newton's method within reltol of it: at the default 1e-3 the DC point
* of tt_hot at Vcm = 0.2 V ended 0.4 mV off on vrefp, 1 % in the PMOS tail's current
.option reltol=1e-4
vsup vdd 0 {vdd}
vpd pd 0 0
vinp inp 0 {vcm}
cl out 0 10p

* the follower's feedback wire with the two injections of Tian's method: a series voltage source between
* OUT and INN and a current source into OUT; each AC run switches on one of them
vinject inn out dc 0 ac 1
iinject 0 out dc 0 ac 0

.control
set num_threads=1
* without .temp, ngspice's 27 C and the parameter's default agree
if $?temp
  alterparam nodeset_temperature=$temp
end
* each analysis opens a plot of its own, so the GBW extremes are kept in the const plot
setplot const
let gbw_high = 0
let gbw_low = 1e30
let gbw_count = 0

foreach level 0.2 0.75 1.3
  alterparam vcm=$level
  reset

  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 0.1 1g
  set voltage_run = $curplot

  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 0.1 1g

  * tv = -v(out) / v(inn) with the voltage injected, ti = i(out side) / i(inn side) with the current
  * injected, and loop = (tv ti - 1) / (tv + ti + 2), multiplied out so that no current is a divisor
  let v_out = {$voltage_run}.v(out)
  let v_inn = {$voltage_run}.v(inn)
  let i_inn = -i(vinject)
  let i_out = 1 - i_inn
  let loop = (v_out * i_out + v_inn * i_inn) / (v_out * i_inn - v_inn * i_out - 2 * v_inn * i_inn)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)

  * the DC gain is the loop gain at 0.1 Hz, below the dominant pole of a 120 dB design
  let gain_db = loop_db[0]
  print gain_db

  if (loop_db[0] gt 0) and (vecmin(loop_db) lt 0)
    meas ac f_unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase when loop_db=0 fall=1
    let gbw_mhz = f_unity / 1e6
    let pm_deg = 180 + phase_unity
    print gbw_mhz
    print pm_deg
    let const.gbw_high = max(const.gbw_high, gbw_mhz)
    let const.gbw_low = min(const.gbw_low, gbw_mhz)
    let const.gbw_count = const.gbw_count + 1
  else
    echo "no GBW or phase margin at Vcm $level V: the loop gain does not fall through 0 dB in the sweep"
  end
end

if const.gbw_count eq 3
  let gbw_ratio = const.gbw_high / const.gbw_low
  print gbw_ratio
else
  echo "no GBW ratio: GBW is missing at some Vcm"
end
.endc
.end
