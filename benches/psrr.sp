armox supply rejection: the +50 mV fine code under a 1 MHz, 20 mV sine on the rail

* The search ends at 65.0 us, when the first conversion's AZ starts. R_S moves
* to +50 mV at 57 us, after the search sampled the 0.35 V baseline, so the
* first conversion is the +50 mV one. It runs three times: without the sine,
* and with the sine passing zero upwards at 65.0 us and a quarter period
* earlier, so its AZ and its crossing meet two phases in quadrature.

.include channel.inc
.include cosim.inc

.param sine_amp=0 sine_start=65u

* rail ramps up in 1 us, the sine rides on it
vdd_dc vdd_dc 0 pwl(0 0 1u {vdd})
vsine vdd vdd_dc sin(0 {sine_amp} 1meg {sine_start})

* reset, fine range, no track request
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 0
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

* R_S: 41.43 kohm (0.35 V) for the search, then 35.0 kohm (+50 mV)
vrs rs 0 pwl(0 41.43k 57u 41.43k 57.01u 35.0k)

.save v(valid) v(code) v(vdd) v(xa.xfront.xpre.tail)
.tran 20n 86u

.control
* run without the sine, then with it at two phases in quadrature
set tail_list = ""
let run_index = 0
foreach start 65u 65u 64.75u
  alterparam sine_start = $start
  if run_index > 0
    alterparam sine_amp = 0.02
  end
  reset
  run
  meas tran t_conv when v(valid)=0.9 rise=1 td=10u
  let t_read = t_conv + 25n
  meas tran code_conv find v(code) at=$&t_read
  let tail_vds = v(vdd) - v(xa.xfront.xpre.tail)
  meas tran tail_low min tail_vds from=65u to=$&t_conv
  set code$&run_index = "$&code_conv"
  set tail$&run_index = "$&tail_low"
  let run_index = run_index + 1
end

* take the largest move of the code and the lowest tail voltage under the sine
let shift_a = abs($code1 - $code0)
let shift_b = abs($code2 - $code0)
let shift_codes = shift_a
if shift_b > shift_a
  let shift_codes = shift_b
end
let tail_vds_min = $tail1
if $tail2 < $tail1
  let tail_vds_min = $tail2
end
echo "code_quiet = $code0"
echo "shift_codes = $&shift_codes"
echo "tail_vds_min_v = $&tail_vds_min"
.endc
.end
