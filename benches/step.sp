armox step response: tracked 0.35 V baseline, zero change, +50 mV

* The logic's timeline is fixed up to the first conversion: reset is released
* at 2.03 us, the search starts 1024 clocks later and the first conversion's AZ
* at 65.0 us. Each sensor or range change below falls while the sensor switch
* is open in one conversion and settles before the next one samples it, which
* the control block checks from the valid strobes.

.include channel.inc
.include cosim.inc

* rail ramps up in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* reset from the digital core, range and track pins
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 pwl(0 0 75u 0 75.001u {vdd} 95u {vdd} 95.001u 0)
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

* R_S: 41.43 kohm (0.35 V), 35.0 kohm (+50 mV), 10 kohm (0.90 V) for a large wide conversion
vrs rs 0 pwl(0 41.43k 68u 41.43k 68.01u 35.0k 75u 35.0k 75.01u 10k 95u 10k 95.01u 41.43k)

.save v(valid) v(code) v(baseline) v(ovr) v(udr) v(range_o)
.tran 20n 145u

.control
run

* find the results
meas tran t_zero when v(valid)=0.9 rise=1 td=10u
meas tran t_step when v(valid)=0.9 rise=2 td=10u
meas tran t_wide when v(valid)=0.9 rise=3 td=10u
meas tran t_after when v(valid)=0.9 rise=4 td=10u
let t_read = t_zero + 25n
meas tran code_zero find v(code) at=$&t_read
meas tran baseline_code find v(baseline) at=$&t_read
let t_read = t_step + 25n
meas tran code_step find v(code) at=$&t_read
let t_read = t_wide + 25n
meas tran code_wide find v(code) at=$&t_read
meas tran range_wide find v(range_o) at=$&t_read
let t_read = t_after + 25n
meas tran code_after find v(code) at=$&t_read
meas tran range_after find v(range_o) at=$&t_read

* check that every change fell while the sensor switch was open
if t_zero > 72.85u
  echo "Error: the step conversion sampled the sensor before the change at 68 us"
end
if t_step < 75.2u | t_step > 92.85u
  echo "Error: the change at 75 us missed the wide conversion's sampling window"
end
if t_wide < 95.2u
  echo "Error: the change at 95 us missed the last conversion's sampling window"
end
if range_wide < 0.9 | range_after > 0.9
  echo "Error: the range pin did not reach the result register as planned"
end

let zero_codes = code_zero
let step_codes = code_step - code_zero
let zero_after_wide_codes = code_after
echo "zero_codes = $&zero_codes"
echo "step_codes = $&step_codes"
echo "baseline_code = $&baseline_code"
echo "wide_large_codes = $&code_wide"
echo "zero_after_wide_codes = $&zero_after_wide_codes"
.endc
.end
