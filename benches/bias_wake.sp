* beta_bias wake-up: supply up in power-down, PD falls at 50 us, against a running reference
xdut vdd 0 pd isnk isrc beta_bias
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd 0 pwl(0 0 10u {vdd} 50u {vdd} 50.01u 0)
visnk isnk 0 pwl(0 0 10u 0.75)
visrc isrc 0 pwl(0 0 10u 0.75)

* reference: supply up from the start and the loop set running by its gate voltage,
* so that it runs whatever the start-up branch does
xref vddref 0 0 isnkref isrcref beta_bias
vddref vddref 0 {vdd}
visnkref isnkref 0 0.75
visrcref isrcref 0 0.75
.ic v(xref.ng)=0.45

* trapezoidal integration rings on the stiff gate lines at long steps
.option method=gear
.csparam supply={vdd}
.control
set num_threads=1
tran 10n 150u 0 50n
let half = supply / 2
meas tran tpd when v(pd)=$&half fall=1
meas tran isnk_final avg i(visnk) from=130u to=150u
meas tran isnk_running avg i(visnkref) from=130u to=150u
let final = -isnk_final
let running = -isnk_running
let outside = abs(-i(visnk) - final) - 0.05 * final
meas tran tsettled when outside=0 fall=last
if abs(final - running) le 0.05 * running
  if tsettled lt 130u
    if tsettled gt tpd
      let t_wake_us = (tsettled - tpd) * 1e6
    else
      let t_wake_us = 0
    end
    print t_wake_us
  else
    echo "no figure: ISNK still moves in the final 20 us"
  end
else
  echo "no figure: the final ISNK is not within 5 % of the running reference"
end
let final_ua = final * 1e6
let running_ua = running * 1e6
echo "final and running ISNK in uA: $&final_ua $&running_ua"
.endc
.end
