armox baseline: the zero-change fine code after tracking a baseline set by R_S

* The search runs from 53.2 to 84.0 us (AZ 100, release 4, eight steps of 64
* clocks) and the zero-change conversion follows, ending at 91.25 us + 50 ns a
* code. R_S = 8.947 kohm puts the sensor at 0.95 V, the top of the tracking
* range, where C_S's plate step into the ramp node is largest.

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

.save v(valid) v(code) v(baseline) v(ovr) v(udr) v(range_o)
.tran 20n 96u

.control
run

* find the result, 0 if it never came, and read it 25 ns after its strobe
let t_zero = 0
meas tran t_zero when v(valid)=0.9 rise=1 td=10u > /dev/null
let t_read = t_zero + 25n
meas tran code_zero find v(code) at=$&t_read > /dev/null
meas tran baseline_zero find v(baseline) at=$&t_read > /dev/null
meas tran range_zero find v(range_o) at=$&t_read > /dev/null
meas tran ovr_zero find v(ovr) at=$&t_read > /dev/null
meas tran udr_zero find v(udr) at=$&t_read > /dev/null
echo "zero-change conversion: valid at $&t_zero s, code $&code_zero, baseline $&baseline_zero"

* check the conversion and its result register
let failures = 0
if t_zero = 0
  echo "Error: the run ended before the zero-change conversion"
  let failures = failures + 1
end
if range_zero > 0.9 | ovr_zero > 0.9 | udr_zero > 0.9
  echo "Error: the result register shows the wide range or a flag (udr $&udr_zero, ovr $&ovr_zero)"
  let failures = failures + 1
end

* print the figures only when every check passed
if failures = 0
  echo "zero_codes = $&code_zero"
  echo "baseline_code = $&baseline_zero"
else
  echo "Error: $&failures sequence checks failed, so no figure is printed"
end
.endc
.end
