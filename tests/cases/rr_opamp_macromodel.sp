* stand-in for rr_opamp in the bench tests; ideal elements, test decks only
* Every parameter comes from .param lines that the test places ahead of this file. gain_db and gbw_hz hold at an
* input common mode of 0.75 V, and gm, gain, GBW and the supply current scale by 1 + tilt * (vic - 0.75) / 0.55.
* The offset, the common-mode and supply errors, the wake-up kick and the bump are referred to the input,
* so a follower copies them to OUT.
.subckt rr_opamp VDD VSS INP INN OUT PD
.param gm0={6.283185307 * gbw_hz * 1p}
.param rmain={pwr(10, gain_db / 20) / gm0}
.param cmrr_lin={pwr(10, cmrr_db / 20)}
.param psrr_vdd_lin={pwr(10, psrr_vdd_db / 20)}
.param psrr_vss_lin={pwr(10, psrr_vss_db / 20)}

* power-down flag, held at 1 for a follower that never wakes, and bias scale
bdown down 0 v = (asleep > 0.5 || v(PD) - v(VSS) > (v(VDD) - v(VSS)) / 2) ? 1 : 0
bscale scale 0 v = 1 + tilt * ((v(INP) + v(INN)) / 2 - 0.75) / 0.55

* error referred to the input
bdiff diff 0 v = v(INP) - v(INN) + vos + ((v(INP) + v(INN)) / 2 - 0.75) / cmrr_lin +
+ (v(VDD) - vdd) / psrr_vdd_lin + v(VSS) / psrr_vss_lin + kick * v(wake) + tail * v(slow) + v(bump)

* wake-up kick, held at 1 in power-down and decaying with tau_wake after PD falls
cwake wake 0 1p
bwake 0 wake i = 1p / tau_wake * (v(down) - v(wake))
* a slow tail of the wake-up, decaying with tau_tail
cslow slow 0 1p
bslow 0 slow i = 1p / tau_tail * (v(down) - v(slow))
vbump bump 0 pwl(0 0 {t_bump} 0 {t_bump + 1n} {bump} {t_bump + w_bump} {bump} {t_bump + w_bump + 1n} 0)

* first stage into 1 pF, its current clamped for the slew rates (V/s)
bmain 0 main i = (v(down) > 0.5) ? (v(VSS) - v(main)) * 1m
+ : min(max(gm0 * v(scale) * v(diff), -sr_fall * 1p), sr_rise * 1p)
rmain main 0 {rmain}
cmain main 0 1p
bclamp main 0 i = (v(main) > v(VDD)) ? (v(main) - v(VDD)) * 1m : ((v(main) < v(VSS)) ? (v(main) - v(VSS)) * 1m : 0)

* second pole
bsecond 0 second i = v(main)
rsecond second 0 1
csecond second 0 {1 / (6.283185307 * fp2_hz)}

* output within the rail gaps, and the supply current
bout OUT 0 v = min(max(v(second), v(VSS) + gap_vss), v(VDD) - gap_vdd)
bsupply VDD VSS i = (v(down) > 0.5) ? ipd : iq * v(scale)
.ends rr_opamp
