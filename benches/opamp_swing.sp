* rr_opamp output swing: open loop driven 0.2 V to each side, 100 kohm from OUT to VDD/2
.param drive=0.2
xdut vdd 0 inp inn out pd rr_opamp
vsup vdd 0 {vdd}
vpd pd 0 0
vmid mid 0 {vdd / 2}
vinn inn mid 0
vinp inp mid {drive}
rl out mid 100k
cl out 0 10p
.csparam supply={vdd}

.control
set num_threads=1
op
let rail_gap_mv = (supply - v(out)) * 1e3
print rail_gap_mv

alterparam drive=-0.2
reset
op
let rail_gap_mv = v(out) * 1e3
print rail_gap_mv
.endc
.end
