* armox model ratios: small-signal charge ratios at VX's trip point

* AZ is open and a 1 Gohm resistor from out1 holds VX at the trip point for the
* operating point, and at 10 kHz it no longer loops. Each ratio is VX's
* response to one source: the sensor with its switch closed, vstart with the
* ramp in reset, and vref with one DAC bit set, less vref's response with no
* bit set. Only ratios taken at the trip point decide the comparator, because
* preamp1's input capacitance there is the same as at AZ.

vdd vdd 0 {vdd}
vclk clk 0 0

* references through their output impedance
vref_source vref_source 0 {vref}
rref vref_source vref 100
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k

* sensor at 0.35 V
vsens_supply vsens_supply 0 {vsens}
rsensor vsens_supply vsens 41.43k
rload vsens 0 10k

* static controls through 50 ohm
vaz az_source 0 0
raz az_source az 50
vph_sens ph_sens_source 0 {vdd}
rph_sens ph_sens_source ph_sens 50
vph_gnd ph_gnd_source 0 0
rph_gnd ph_gnd_source ph_gnd 50
vramp_rst ramp_rst_source 0 {vdd}
rramp_rst ramp_rst_source ramp_rst 50
vwide wide 0 0
vlatch_en latch_en 0 0
vd7 d7_source 0 0
vd6 d6_source 0 0
vd5 d5_source 0 0
vd4 d4_source 0 0
vd3 d3_source 0 0
vd2 d2_source 0 0
vd1 d1_source 0 0
vd0 d0_source 0 0
rd7 d7_source d7 50
rd6 d6_source d6 50
rd5 d5_source d5 50
rd4 d4_source d4 50
rd3 d3_source d3 50
rd2 d2_source d2 50
rd1 d1_source d1 50
rd0 d0_source d0 50

xa vdd 0 vsens vref vstart clk az az ph_sens ph_gnd d7 d6 d5 d4 d3 d2 d1 d0 ramp_rst wide latch_en cmp armox_analog
rhold xa.out1 xa.xfront.vx 1G

.control
set noaskquit
op
let vdd_level = v(vdd)
set vdd_str = "$&vdd_level"

* sensor through C_S
alter @vsens_supply[acmag] = 1
ac lin 1 10k 10k
let k_s = real(v(xa.xfront.vx) / v(xa.xfront.plate))
echo "k_s = $&k_s"
alter @vsens_supply[acmag] = 0

* ramp node through C_R
alter @vstart_source[acmag] = 1
ac lin 1 10k 10k
let k_r = real(v(xa.xfront.vx) / v(xa.ramp))
echo "k_r = $&k_r"
alter @vstart_source[acmag] = 0

* each DAC bit, with the sensor's plate on ground
alter vph_sens dc = 0
alter vph_gnd dc = $vdd_str
alter @vref_source[acmag] = 1
ac lin 1 10k 10k
let background = real(v(xa.xfront.vx))
set background_str = "$&background"
foreach bit 0 1 2 3 4 5 6 7
  alter vd$bit dc = $vdd_str
  op
  let vref_dc = v(vref)
  set vref_str = "$&vref_dc"
  ac lin 1 10k 10k
  let weight = (real(v(xa.xfront.vx)) - $background_str) * $vref_str
  echo "dac_weight_$bit = $&weight"
  alter vd$bit dc = 0
end
.endc
.end
