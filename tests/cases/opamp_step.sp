* rr_opamp follower on a 20 mV step at Vcm = 0.75 V, for the overshoot of its loop
xdut vdd 0 inp out out pd rr_opamp
vsup vdd 0 {vdd}
vpd pd 0 0
vinp inp 0 pwl(0 0.75 2u 0.75 2.01u 0.77)
cl out 0 10p

.control
set num_threads=1
* a step of at most 10 ns holds the peak of a ring near 2 MHz within 0.2 % of its height
tran 2n 12u 0 10n
meas tran v_start find v(out) at=1.9u
meas tran v_peak max v(out) from=2u to=12u
meas tran v_end avg v(out) from=10u to=12u
let overshoot_pct = 100 * (v_peak - v_end) / (v_end - v_start)
print overshoot_pct
.endc
.end
