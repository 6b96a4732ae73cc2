* armox ramp reset

vdd vdd 0 {vdd}

* vstart through its output impedance
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k

* fine range in reset, the fine current drawn from iin
vrst rst_source 0 {vdd}
rrst rst_source rst 50
vwide wide_source 0 0
rwide wide_source wide 50
iramp iin 0 40n

xramp vdd 0 iin vstart rst wide ramp armox_ramp

* force the ramp node over the start of its range
vforce ramp 0 {vstart}

.control
echo "reset: sweep"
op
dc vforce 0.10 0.20 0.005
let into_ramp = -i(vforce)
let reset_ohm = 1 / deriv(into_ramp)
let reset_kohm = vecmax(reset_ohm) / 1k
let reset_low_kohm = vecmin(reset_ohm) / 1k
echo "reset_low_kohm = $&reset_low_kohm"
echo "reset_kohm = $&reset_kohm"
.endc

.end
