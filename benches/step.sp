armox step response: tracked 0.35 V baseline, zero change, +50 mV, wide overrange, zero change

.include channel.inc
.include cosim.inc

* rail ramps up in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* Change times. Reset is released at 2.03 us, the logic's first edge is at
* 2.05 us and the search's AZ starts 1024 clocks later, at 53.2 us. AZ (100),
* release (4) and eight steps of 64 clocks end the search at 84.0 us, where the
* first conversion's AZ starts. A conversion that reads N takes 100 + 4 + 40 +
* (N + 1) clocks of 50 ns, its sensor switch opens 103 clocks after its AZ
* starts, and the next AZ starts at its valid strobe. N1, N2 are the first two
* codes.
*   t_step 90.0 us: the first conversion's switch opened at 89.15 us, and the
*     step conversion's AZ starts at 91.25 us + 50 ns x N1.
*   t_wide 100.0 us, the range pin to wide: the step conversion's switch opened
*     at 96.4 us + 50 ns x N1, and the overrange conversion's AZ starts at
*     98.5 us + 50 ns x (N1 + N2).
*   t_back 128.4 us, the range pin back to fine and the sensor back in
*     range: the overrange conversion's switch opened at 103.65 us + 50 ns x
*     (N1 + N2), and the last conversion's AZ starts 58.4 us after that
*     conversion's own, since its ramp runs all 1024 clocks.
.param t_step=90.0u t_wide=100.0u t_back=128.4u
.csparam t_step={t_step}
.csparam t_wide={t_wide}
.csparam t_back={t_back}

* reset from the digital core, range and track pins
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 pwl(0 0 {t_wide} 0 {t_wide+1n} {vdd} {t_back} {vdd} {t_back+1n} 0)
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

* R_S: 41.43 kohm (0.35 V), 35.0 kohm (+50 mV), then 41.43 kohm again
vrs rs_plan 0 pwl(0 41.43k {t_step} 41.43k {t_step+10n} 35.0k {t_back} 35.0k {t_back+10n} 41.43k)

* take the sensor out of its range for the wide conversion
* The wide range spans about 1.4 V at the sensor at ff_cold, so the node must
* pass about 1.75 V to overrange it from a 0.35 V baseline, far outside the
* sensor's 0.14 to 0.90 V. R_S drops to 100 ohm (1.78 V) when the logic's
* wide output rises in the second clock of that conversion's AZ, and returns
* at t_back, while the overrange conversion's own ramp runs. A node above a
* 1.62 V rail injects through the open sensor switch, so it must not rise
* while the +50 mV conversion runs. The rise is smoothed over about 100 ns.
ewide_copy wide_copy 0 wide 0 1
rwide_smooth wide_copy wide_smooth 10k
cwide_smooth wide_smooth 0 10p
vout_of_range out_of_range 0 pwl(0 1 {t_back} 1 {t_back+10n} 0)
brs rs 0 v = v(rs_plan) + (100 - v(rs_plan)) * v(wide_smooth) / {vdd} * v(out_of_range)

.save v(valid) v(code) v(baseline) v(ovr) v(udr) v(range_o) v(ph_sens)
.tran 20n 192u

.control
run

* find the four results and the three switch openings, 0 where one never came
let t_zero = 0
let t_step_result = 0
let t_over = 0
let t_after = 0
let open_zero = 0
let open_step = 0
let open_over = 0
meas tran t_zero when v(valid)=0.9 rise=1 td=60u > /dev/null
meas tran t_step_result when v(valid)=0.9 rise=2 td=60u > /dev/null
meas tran t_over when v(valid)=0.9 rise=3 td=60u > /dev/null
meas tran t_after when v(valid)=0.9 rise=4 td=60u > /dev/null
meas tran open_zero when v(ph_sens)=0.9 fall=1 td=60u > /dev/null
meas tran open_step when v(ph_sens)=0.9 fall=2 td=60u > /dev/null
meas tran open_over when v(ph_sens)=0.9 fall=3 td=60u > /dev/null

* read each result register 25 ns after its strobe
let t_read = t_zero + 25n
meas tran code_zero find v(code) at=$&t_read > /dev/null
meas tran baseline_zero find v(baseline) at=$&t_read > /dev/null
meas tran range_zero find v(range_o) at=$&t_read > /dev/null
meas tran ovr_zero find v(ovr) at=$&t_read > /dev/null
meas tran udr_zero find v(udr) at=$&t_read > /dev/null
let t_read = t_step_result + 25n
meas tran code_step find v(code) at=$&t_read > /dev/null
meas tran range_step find v(range_o) at=$&t_read > /dev/null
meas tran ovr_step find v(ovr) at=$&t_read > /dev/null
meas tran udr_step find v(udr) at=$&t_read > /dev/null
let t_read = t_over + 25n
meas tran code_over find v(code) at=$&t_read > /dev/null
meas tran range_over find v(range_o) at=$&t_read > /dev/null
meas tran ovr_over find v(ovr) at=$&t_read > /dev/null
let t_read = t_after + 25n
meas tran code_after find v(code) at=$&t_read > /dev/null
meas tran range_after find v(range_o) at=$&t_read > /dev/null
meas tran ovr_after find v(ovr) at=$&t_read > /dev/null
meas tran udr_after find v(udr) at=$&t_read > /dev/null
echo "zero-change conversion: valid at $&t_zero s, code $&code_zero, range $&range_zero"
echo "+50 mV conversion: valid at $&t_step_result s, code $&code_step, range $&range_step"
echo "overrange conversion: valid at $&t_over s, code $&code_over, range $&range_over, ovr $&ovr_over"
echo "zero-change conversion after it: valid at $&t_after s, code $&code_after, range $&range_after"

* check that every conversion came
let failures = 0
if t_zero = 0 | t_step_result = 0 | t_over = 0 | t_after = 0
  echo "Error: the run ended before the fourth conversion"
  let failures = failures + 1
end
if open_zero = 0 | open_step = 0 | open_over = 0
  echo "Error: the sensor switch did not open in each of the first three conversions"
  let failures = failures + 1
end

* check that each change fell while the sensor switch was open
if t_step < open_zero + 0.2u | t_step > t_zero - 0.2u
  echo "Error: the +50 mV change at $&t_step s missed the first conversion's open switch"
  let failures = failures + 1
end
if t_wide < open_step + 0.2u | t_wide > t_step_result - 0.2u
  echo "Error: the change to the wide range at $&t_wide s missed the step conversion's open switch"
  let failures = failures + 1
end
if t_back < open_over + 0.2u | t_back > t_over - 0.2u
  echo "Error: the change back at $&t_back s missed the overrange conversion's open switch"
  let failures = failures + 1
end

* check the range and flags in the result register
if range_zero > 0.9 | range_step > 0.9 | range_over < 0.9 | range_after > 0.9
  echo "Error: the result register shows a range other than fine, fine, wide, fine"
  let failures = failures + 1
end
if ovr_over < 0.9
  echo "Error: the wide conversion crossed, code $&code_over without the overrange flag"
  let failures = failures + 1
end
if ovr_zero > 0.9 | udr_zero > 0.9 | ovr_step > 0.9 | udr_step > 0.9 | ovr_after > 0.9 | udr_after > 0.9
  echo "Error: a fine conversion is flagged overrange or underrange"
  let failures = failures + 1
end

* print the figures only when every check passed
if failures = 0
  let step_codes = code_step - code_zero
  echo "zero_codes = $&code_zero"
  echo "step_codes = $&step_codes"
  echo "baseline_code = $&baseline_zero"
  echo "zero_after_overrange_codes = $&code_after"
else
  echo "Error: $&failures sequence checks failed, so no figure is printed"
end
.endc
.end
