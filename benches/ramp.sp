armox ramp slopes: the wide-to-fine ratio, the ramp loaded by the front end

* The whole channel is held by static controls. The fine ramp is released at
* 2 us and reset at 53.2 us. wide is set at 54.2 us, while the ramp is in
* reset and AZ is on, and the wide ramp runs from 56.2 us. Each slope is taken
* over the middle 80% of its 1024 clocks. Both AZ phases leave VX at its trip
* point, then the sensor's plate is grounded as in a conversion. The sensor
* sits at 0.90 V, so VX stays below its trip point over most of both ramps as
* in a full-scale conversion, and preamp1's input keeps its loading.

.include ../spice/armox_analog.spice

vdd vdd 0 {vdd}

* references through their output impedance
vref_source vref_source 0 {vref}
rref vref_source vref 100
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k
vclk clk 0 0

* sensor at 0.90 V
vsens_supply vsens_supply 0 {vsens}
rsensor vsens_supply vsens 10k
rload vsens 0 10k

* controls, 1 ns edges through 50 ohm
vaz az_source 0 pwl(0 {vdd} 1.8u {vdd} 1.801u 0 53.2u 0 53.201u {vdd} 55.9u {vdd} 55.901u 0)
raz az_source az 50
vsens_switch ph_sens_source 0 pwl(0 {vdd} 1.85u {vdd} 1.851u 0 53.2u 0 53.201u {vdd} 55.95u {vdd} 55.951u 0)
rsens_switch ph_sens_source ph_sens 50
vgnd_switch ph_gnd_source 0 pwl(0 0 1.9u 0 1.901u {vdd} 53.2u {vdd} 53.201u 0 56.0u 0 56.001u {vdd})
rgnd_switch ph_gnd_source ph_gnd 50
vrst rst_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 53.2u 0 53.201u {vdd} 56.2u {vdd} 56.201u 0)
rrst rst_source rst 50
vwide wide_source 0 pwl(0 0 54.2u 0 54.201u {vdd})
rwide wide_source wide 50
vdac dac 0 0
vlatch latch_en 0 0

xa vdd 0 vsens vref vstart clk az az ph_sens ph_gnd dac dac dac dac dac dac dac dac rst wide latch_en cmp armox_analog

.save v(xa.ramp)
.tran 20n 107.5u

.control
run
meas tran fine_a find v(xa.ramp) at=7.12u
meas tran fine_b find v(xa.ramp) at=48.08u
meas tran wide_a find v(xa.ramp) at=61.32u
meas tran wide_b find v(xa.ramp) at=102.28u
meas tran wide_top find v(xa.ramp) at=107.38u
let fine_slope = (fine_b - fine_a) / 40.96e-6
let wide_slope = (wide_b - wide_a) / 40.96e-6
let ratio = wide_slope / fine_slope
let fine_v_ms = fine_slope * 1e-3
echo "ratio = $&ratio"
echo "fine_v_ms = $&fine_v_ms"
echo "wide_top_v = $&wide_top"
.endc
.end
