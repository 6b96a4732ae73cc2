armox power: rail power over a 0.35 V search, a zero-change and a +50 mV conversion

.include channel.inc
.include cosim.inc

* rail ramps up in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* Reset is released at 2.03 us, the logic's first edge is at 2.05 us and the
* search's AZ starts on its 1024th edge, at 53.2 us. The search ends at
* 84.0 us, the zero-change conversion's sensor switch opens at 89.15 us and
* its valid comes at 91.25 us + 50 ns x N1, so R_S changes at t_step inside
* that opening. The +50 mV valid comes at 98.5 us + 50 ns x (N1 + N2),
* 114.1 us at ss_hot, so the run stops at 116 us.
.param t_step=90.0u
.csparam t_step={t_step}

* reset, fine range, no track request
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 0
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

* R_S: 41.43 kohm (0.35 V), then 35.0 kohm (+50 mV)
vrs rs 0 pwl(0 41.43k {t_step} 41.43k {t_step+10n} 35.0k)

.save v(vdd) vdd#branch v(clk) v(cmp) v(az1) v(ph_sens) v(valid) v(code) v(baseline) v(range_o) v(ovr) v(udr)
.tran 20n 116u

.control
run

* find the search's AZ end, both results and the first conversion's switch opening
let t_az_open = 0
let t_zero = 0
let t_step_result = 0
let open_zero = 0
meas tran t_az_open when v(az1)=0.9 fall=1 td=3u > /dev/null
meas tran t_zero when v(valid)=0.9 rise=1 td=3u > /dev/null
meas tran t_step_result when v(valid)=0.9 rise=2 td=3u > /dev/null
meas tran open_zero when v(ph_sens)=0.9 fall=2 td=3u > /dev/null

* read each result register 25 ns after its strobe
let t_read = t_zero + 25n
meas tran code_zero find v(code) at=$&t_read > /dev/null
meas tran baseline_zero find v(baseline) at=$&t_read > /dev/null
meas tran range_zero find v(range_o) at=$&t_read > /dev/null
meas tran ovr_zero find v(ovr) at=$&t_read > /dev/null
meas tran udr_zero find v(udr) at=$&t_read > /dev/null
let t_read = t_step_result + 25n
meas tran code_step find v(code) at=$&t_read > /dev/null
meas tran baseline_step find v(baseline) at=$&t_read > /dev/null
meas tran range_step find v(range_o) at=$&t_read > /dev/null
meas tran ovr_step find v(ovr) at=$&t_read > /dev/null
meas tran udr_step find v(udr) at=$&t_read > /dev/null
echo "zero-change conversion: valid at $&t_zero s, code $&code_zero, baseline $&baseline_zero"
echo "+50 mV conversion: valid at $&t_step_result s, code $&code_step, baseline $&baseline_step"

* The search's AZ starts 100 clocks before az1 opens, on a rising edge, so
* the window starts on the edge before that opening less 5 us.
let window_start = floor(t_az_open / 50n) * 50n - 5u
let window_end = t_step_result

* check the sequence
let failures = 0
if t_az_open = 0 | t_zero = 0 | t_step_result = 0 | open_zero = 0
  echo "Error: the run ended before the search and two conversions"
  let failures = failures + 1
end
if t_step < open_zero + 0.2u | t_step > t_zero - 0.2u
  echo "Error: the +50 mV change at $&t_step s missed the zero-change conversion's open switch"
  let failures = failures + 1
end
if abs(baseline_step - baseline_zero) > 0.5
  echo "Error: the baseline moved between the two conversions"
  let failures = failures + 1
end
if range_zero > 0.9 | range_step > 0.9 | ovr_zero > 0.9 | udr_zero > 0.9 | ovr_step > 0.9 | udr_step > 0.9
  echo "Error: a conversion shows the wide range or a flag"
  let failures = failures + 1
end

* average the rail power over the window
let rail_power = -v(vdd) * i(vdd)
meas tran power_w avg rail_power from=$&window_start to=$&window_end > /dev/null
let analog_uw = power_w * 1e6

* write the clock and the latch output for the logic's replay
wrdata cmp_clock.txt v(clk) v(cmp)

* print the results only when every check passed
if failures = 0
  echo "window_start = $&window_start"
  echo "window_end = $&window_end"
  echo "zero_code = $&code_zero"
  echo "step_code = $&code_step"
  echo "baseline_code = $&baseline_zero"
  echo "analog_uw = $&analog_uw"
else
  echo "Error: $&failures sequence checks failed, so no result is printed"
end
.endc
.end
