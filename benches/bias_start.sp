* beta_bias start-up: supply ramp from all nodes at zero, against a running reference
xdut vdd 0 0 isnk isrc beta_bias
vdd vdd 0 pwl(0 0 {ramp} {vdd})
* the loads rise with the supply and hold 0.75 V from VDD = 1.35 V on
visnk isnk 0 pwl(0 0 {0.9*ramp} 0.75)
visrc isrc 0 pwl(0 0 {0.9*ramp} 0.75)

* reference: supply up from the start and the loop set running by its gate voltage,
* so that it runs whatever the start-up branch does
xref vddref 0 0 isnkref isrcref beta_bias
vddref vddref 0 {vdd}
visnkref isnkref 0 0.75
visrcref isrcref 0 0.75
.ic v(xref.ng)=0.45

* trapezoidal integration rings on the stiff gate lines at long steps
.option method=gear
.csparam ramp={ramp}
.control
set num_threads=1
let tstop = ramp + 200u
let tmax = tstop / 4000
tran 10n $&tstop 0 $&tmax
let tfinal = tstop - 50u
meas tran tvdd when v(vdd)=1.35 rise=1
meas tran isnk_final avg i(visnk) from=$&tfinal to=$&tstop
meas tran isnk_running avg i(visnkref) from=$&tfinal to=$&tstop
let final = -isnk_final
let running = -isnk_running
let outside = abs(-i(visnk) - final) - 0.05 * final
meas tran tsettled when outside=0 fall=last
if abs(final - running) le 0.05 * running
  if tsettled lt tfinal
    if tsettled gt tvdd
      let t_start_us = (tsettled - tvdd) * 1e6
    else
      let t_start_us = 0
    end
    print t_start_us
  else
    echo "no figure: ISNK still moves in the final 50 us"
  end
else
  echo "no figure: the final ISNK is not within 5 % of the running reference"
end
let final_ua = final * 1e6
let running_ua = running * 1e6
echo "final and running ISNK in uA: $&final_ua $&running_ua"
.endc
.end
