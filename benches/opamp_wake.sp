* rr_opamp wake-up: follower held in power-down, PD falls at 1 us, at Vcm of 0.2, 0.75 and 1.3 V
.param vcm=0.75
.param t_release=1u
.param pd_high={vdd}
xdut vdd 0 inp out out pd rr_opamp
* each DC point starts from the sizing's node voltages at the typical process, the nearest temperature and the
* nearest Vcm, and ngspice falls back to gmin stepping only where Newton's method does not settle from them;
* the control section sets the temperature from .temp
.param nodeset_temperature=27
.include $ROOT/build/nodesets/rr_opamp.spice
vsup vdd 0 {vdd}
vpd pd 0 pwl(0 {pd_high} {t_release} {pd_high} {t_release + 10n} 0)
vinp inp 0 {vcm}
cl out 0 10p

* trapezoidal integration rings on stiff nodes at long steps; the step follows the truncation error at trtol = 1
* and reltol = 1e-4, which holds the settling time within 0.7 % of a run at a fixed 10 ns step
.option method=gear trtol=1 reltol=1e-4
.csparam t_edge={t_release + 5n}
.csparam supply={vdd}
* the span holds a settling time a little over the row's 20 us
.csparam t_span=22u

.control
set num_threads=1
* without .temp, ngspice's 27 C and the parameter's default agree
if $?temp
  alterparam nodeset_temperature=$temp
end
setplot const
let out_final = 0

foreach level 0.2 0.75 1.3
  * OUT's final value is the running follower's DC point at the same corner and Vcm
  alterparam vcm=$level
  alterparam pd_high=0
  reset
  op
  let const.out_final = v(out)

  alterparam pd_high=$&const.supply
  reset
  tran 10n $&const.t_span 0 200n
  let excess = abs(v(out) - const.out_final) - 1.5m
  let last = length(excess) - 1

  * a follower that never woke can sit still away from Vcm (second review, case 1)
  if abs(v(out)[last] - $level) gt 20m
    echo "no figure at Vcm $level V: OUT at the span's end is more than 20 mV from Vcm"
  else
    if excess[last] gt 0
      * a slow tail still outside the band: the settling time is at least the span's, over the row's limit
      echo "at Vcm $level V OUT is still outside the band at the span's end, so the settling time is at least:"
      let t_settle_us = (const.t_span - const.t_edge) * 1e6
    else
      let t_settle_us = 0
      if vecmax(excess) gt 0
        meas tran t_outside when excess=0 cross=last
        let t_settle_us = max(t_outside - const.t_edge, 0) * 1e6
      end
    end
    print t_settle_us
  end
end
.endc
.end
