armox model's transistor run: tracked 0.35 V baseline, zero change, +50 mV

.include ../channel.inc
.include ../cosim.inc

* rail ramps up in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* The search's AZ starts at 53.2 us and the first conversion's at 84.0 us, whose
* sensor switch opens at 89.15 us; R_S steps at 90.0 us, before that
* conversion's valid (91.25 us + 50 ns x N1). The run stops after the +50 mV
* conversion, whose valid comes 145 + N2 clocks after the first.
.param t_step=90.0u
.csparam t_step={t_step}

* reset from the digital core, fine range, no track request
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 0
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

* R_S: 41.43 kohm (0.35 V), then 35.0 kohm (+50 mV)
vrs rs 0 pwl(0 41.43k {t_step} 41.43k {t_step+10n} 35.0k)

.save v(valid) v(code) v(baseline) v(ovr) v(udr) v(range_o) v(ph_sens)
.tran 20n 140u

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
let flags = v(ovr) + v(udr) + v(range_o)
let flags_zero = 9
let flags_step = 9
let t_read = t_zero + 25n
meas tran code_zero find v(code) at=$&t_read > /dev/null
meas tran baseline_zero find v(baseline) at=$&t_read > /dev/null
meas tran flags_zero find flags at=$&t_read > /dev/null
let t_read = t_step_result + 25n
meas tran code_step find v(code) at=$&t_read > /dev/null
meas tran flags_step find flags at=$&t_read > /dev/null
echo "zero-change conversion: valid at $&t_zero s, code $&code_zero"
echo "+50 mV conversion: valid at $&t_step_result s, code $&code_step"

* check the sequence, then print
let failures = 0
if t_zero = 0 | t_step_result = 0 | open_zero = 0
  echo "Error: the run ended before the +50 mV conversion"
  let failures = failures + 1
else
  if t_step < open_zero + 0.2u | t_step > t_zero - 0.2u
    echo "Error: the +50 mV change at $&t_step s missed the first conversion's open switch"
    let failures = failures + 1
  end
  if flags_zero > 0.9 | flags_step > 0.9
    echo "Error: a conversion is flagged, or not in the fine range"
    let failures = failures + 1
  end
end
if failures = 0
  let step_codes = code_step - code_zero
  echo "zero_codes = $&code_zero"
  echo "step_codes = $&step_codes"
  echo "baseline_code = $&baseline_zero"
end
.endc
.end
