armox baseline: the zero-change fine code after tracking a baseline set by R_S

* The search runs from 53.2 to 65.0 us and the zero-change conversion follows.
* R_S = 8.947 kohm puts the sensor at 0.95 V, the top of the tracking range,
* where C_S's plate step into the ramp node is largest.

.param rs=8947

.include channel.inc
.include cosim.inc

* rail ramps up in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* reset, fine range, no track request
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 0
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

vrs rs 0 {rs}

.save v(valid) v(code) v(baseline) v(udr)
.tran 20n 74u

.control
run
meas tran t_zero when v(valid)=0.9 rise=1 td=10u
let t_read = t_zero + 25n
meas tran zero_codes find v(code) at=$&t_read
meas tran baseline_code find v(baseline) at=$&t_read
meas tran underrange find v(udr) at=$&t_read
.endc
.end
