armox supply rejection: the +50 mV fine code under a 1 MHz, 20 mV sine on the rail

.include channel.inc
.include cosim.inc

* The search's sensor switch opens at 58.35 us (AZ at 53.2 us plus 103 clocks)
* and stays open through eight steps of 64 clocks, until the conversion's AZ
* starts at 84.0 us. R_S moves to +50 mV at 60 us, after the search sampled the
* 0.35 V baseline, so the first conversion is the +50 mV one. It runs three
* times: without the sine, and with the sine passing zero upwards at 84.0 us
* and a quarter period earlier, so its AZ and its crossing meet two phases in
* quadrature.
.param sine_amp=0 sine_start=84.0u t_step=60u
.csparam t_step={t_step}
.csparam t_az=84.0u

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
vrs rs 0 pwl(0 41.43k {t_step} 41.43k {t_step+10n} 35.0k)

.save v(valid) v(code) v(ovr) v(udr) v(range_o) v(ph_sens) v(az1) v(vdd) v(xa.xfront.xpre_tail)
.tran 20n 108u

.control
* run without the sine, then with it at two phases in quadrature
let failures = 0
let run_index = 0
foreach start 84.0u 84.0u 83.75u
  alterparam sine_start = $start
  if run_index > 0
    alterparam sine_amp = 0.02
  end
  reset
  run

  * find the conversion, the search's switch opening and the conversion's AZ
  let t_conv = 0
  let open_search = 0
  let az_conv = 0
  meas tran t_conv when v(valid)=0.9 rise=1 td=10u > /dev/null
  meas tran open_search when v(ph_sens)=0.9 fall=1 td=50u > /dev/null
  meas tran az_conv when v(az1)=0.9 rise=1 td=60u > /dev/null

  * read the result register 25 ns after its strobe
  let t_read = t_conv + 25n
  meas tran code_conv find v(code) at=$&t_read > /dev/null
  meas tran range_conv find v(range_o) at=$&t_read > /dev/null
  meas tran ovr_conv find v(ovr) at=$&t_read > /dev/null
  meas tran udr_conv find v(udr) at=$&t_read > /dev/null

  * take the tail voltage's low point from the AZ to the crossing
  let tail_low = 0
  let tail_vds = v(vdd) - v(xa.xfront.xpre_tail)
  if t_conv > t_az
    meas tran tail_low min tail_vds from=$&t_az to=$&t_conv > /dev/null
  end
  echo "run $&run_index, sine from $start: valid at $&t_conv s, code $&code_conv, tail V_DS $&tail_low V"

  * check the conversion, the change's window, the AZ's phase and the result
  if t_conv = 0 | open_search = 0 | az_conv = 0
    echo "Error: run $&run_index ended before the +50 mV conversion"
    let failures = failures + 1
  end
  if t_step < open_search + 0.2u | t_step > az_conv - 0.2u
    echo "Error: run $&run_index: the +50 mV change at $&t_step s missed the search's open switch"
    let failures = failures + 1
  end
  if abs(az_conv - t_az) > 25n
    echo "Error: run $&run_index: the conversion's AZ started at $&az_conv s, away from the sine's reference"
    let failures = failures + 1
  end
  if range_conv > 0.9 | ovr_conv > 0.9 | udr_conv > 0.9
    echo "Error: run $&run_index: the result register shows the wide range or a flag"
    let failures = failures + 1
  end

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

* print the figures only when every check passed in all three runs
if failures = 0
  echo "code_quiet = $code0"
  echo "shift_codes = $&shift_codes"
  echo "tail_vds_min_v = $&tail_vds_min"
else
  echo "Error: $&failures sequence checks failed, so no figure is printed"
end
.endc
.end
