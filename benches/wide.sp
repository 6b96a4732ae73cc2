armox wide range: tracked 0.35 V baseline, zero change, +200 mV

.include channel.inc
.include cosim.inc

* rail ramps up in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* Change time, from the same timeline as the step bench. The search ends at
* 84.0 us with the first conversion's AZ, whose sensor switch opens 103 clocks
* later, at 89.15 us. For a first code N1 the step conversion's AZ starts at
* 91.25 us + 50 ns x N1, so R_S changes at 90.0 us.
.param t_step=90.0u
.csparam t_step={t_step}

* reset, the wide range throughout, no track request
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 {vdd}
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

* R_S: 41.43 kohm (0.35 V), then 22.73 kohm (+200 mV)
vrs rs 0 pwl(0 41.43k {t_step} 41.43k {t_step+10n} 22.73k)

.save v(valid) v(code) v(ovr) v(udr) v(range_o) v(ph_sens)
.tran 20n 120u

.control
run

* find both results and the first switch opening, 0 where one never came
let t_zero = 0
let t_step_result = 0
let open_zero = 0
meas tran t_zero when v(valid)=0.9 rise=1 td=60u > /dev/null
meas tran t_step_result when v(valid)=0.9 rise=2 td=60u > /dev/null
meas tran open_zero when v(ph_sens)=0.9 fall=1 td=60u > /dev/null

* read each result register 25 ns after its strobe
let t_read = t_zero + 25n
meas tran code_zero find v(code) at=$&t_read > /dev/null
meas tran range_zero find v(range_o) at=$&t_read > /dev/null
meas tran ovr_zero find v(ovr) at=$&t_read > /dev/null
meas tran udr_zero find v(udr) at=$&t_read > /dev/null
let t_read = t_step_result + 25n
meas tran code_step find v(code) at=$&t_read > /dev/null
meas tran range_step find v(range_o) at=$&t_read > /dev/null
meas tran ovr_step find v(ovr) at=$&t_read > /dev/null
meas tran udr_step find v(udr) at=$&t_read > /dev/null
echo "zero-change conversion: valid at $&t_zero s, code $&code_zero, range $&range_zero"
echo "+200 mV conversion: valid at $&t_step_result s, code $&code_step, range $&range_step"

* check that both conversions came
let failures = 0
if t_zero = 0 | t_step_result = 0 | open_zero = 0
  echo "Error: the run ended before the +200 mV conversion"
  let failures = failures + 1
end

* check that the change fell while the sensor switch was open
if t_step < open_zero + 0.2u | t_step > t_zero - 0.2u
  echo "Error: the +200 mV change at $&t_step s missed the first conversion's open switch"
  let failures = failures + 1
end

* check the range and flags in the result register
if range_zero < 0.9 | range_step < 0.9
  echo "Error: the result register does not show the wide range for both conversions"
  let failures = failures + 1
end
if ovr_zero > 0.9 | udr_zero > 0.9 | ovr_step > 0.9 | udr_step > 0.9
  echo "Error: a conversion is flagged overrange or underrange"
  let failures = failures + 1
end

* print the figures only when every check passed
if failures = 0
  let step_codes = code_step - code_zero
  echo "zero_codes = $&code_zero"
  echo "step_codes = $&step_codes"
else
  echo "Error: $&failures sequence checks failed, so no figure is printed"
end
.endc
.end
