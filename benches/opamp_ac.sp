* rr_opamp open-loop gain, GBW and phase margin at Vcm of 0.2, 0.75 and 1.3 V
.param vcm=0.75
xdut vdd 0 inp inn out pd rr_opamp
vsup vdd 0 {vdd}
vpd pd 0 0
vinp inp 0 dc {vcm} ac 1
vref ref 0 {vcm}
cl out 0 10p

* the inductor closes the follower at DC only, and the capacitor grounds INN for AC
lfb out inn 1g
cin inn ref 1

.control
set num_threads=1
* each analysis opens a plot of its own, so the GBW extremes are kept in the const plot
setplot const
let gbw_high = 0
let gbw_low = 1e30
let gbw_count = 0

foreach level 0.2 0.75 1.3
  alterparam vcm=$level
  reset
  ac dec 40 0.1 1g

  * the gain is read at 0.1 Hz, below the dominant pole of a 120 dB design and where the inductor's
  * 630 Mohm does not yet load OUT. It is divided by the input difference because the feedback path
  * still leaks to INN there.
  let loop = v(out) / (v(inp) - v(inn))
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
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
