armox wide range: tracked 0.35 V baseline, zero change, +200 mV

* The search ends at 65.0 us as in the step bench. R_S changes at 68 us,
* while the first conversion's sensor switch is open.

.include channel.inc
.include cosim.inc

* rail ramps up in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* reset, the wide range throughout, no track request
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 {vdd}
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

* R_S: 41.43 kohm (0.35 V), then 22.73 kohm (+200 mV)
vrs rs 0 pwl(0 41.43k 68u 41.43k 68.01u 22.73k)

.save v(valid) v(code) v(range_o)
.tran 20n 95u

.control
run

* find the results
meas tran t_zero when v(valid)=0.9 rise=1 td=10u
meas tran t_step when v(valid)=0.9 rise=2 td=10u
let t_read = t_zero + 25n
meas tran code_zero find v(code) at=$&t_read
let t_read = t_step + 25n
meas tran code_step find v(code) at=$&t_read
meas tran range_step find v(range_o) at=$&t_read

* check the sampling window and the range
if t_zero > 72.85u
  echo "Error: the step conversion sampled the sensor before the change at 68 us"
end
if range_step < 0.9
  echo "Error: the result register does not show the wide range"
end

let step_codes = code_step - code_zero
echo "zero_codes = $&code_zero"
echo "step_codes = $&step_codes"
.endc
.end
