armox noise: the AZ network and the comparator referred to the sensor, an estimate from .noise

* ngspice has no periodic noise analysis, so the clocked channel is taken in
* three frozen states. Each noise source counts once for every instant that
* samples it, integrated over 9.4 kHz to 10 GHz: below 1/(2*pi*17 us), the time
* from the AZ to the +50 mV crossing at ss_hot, the AZ cancels it.
*   AZ: both preamplifiers in AZ, the sensor on C_S. What AZ leaves behind is
*       the charge on VX, the noise current of preamp1's AZ switch integrated,
*       referred to VX through C_VX. Noise far above the AZ loop's bandwidth
*       (the plate switches, the sensor through C_S) moves VX and its plates
*       together and leaves no charge, so it is counted where it is sampled
*       later, at the sensor switch or at the crossing. Preamp2's input is
*       taken as its voltage held at AZ, a bound.
*   sensor sampling: AZ open, the sensor switch still on. The part of VX's
*       noise that the sensor's path adds (kT/C_S with the sensor's
*       resistance) is held when the switch opens. It is taken as the
*       difference of VX's noise with the switch on and with the plate on
*       ground, so the plate drivers' and the ramp's noise, which goes on
*       after the switch opens, is counted at the crossing instead.
*   conversion: AZ and the sensor switch open, C_S's plate on ground. The
*       comparator's output noise over its gain is its input noise at the
*       crossing, vcm's second sample among it.
* The latch is clocked and left out; its noise is divided by both gains.
* The ramp stays in reset, so its current's noise during a ramp is left out.
* benches/noise_top.py lists the five largest sources of each instant.

.options sparse
.param az_level=1 sens_level=1 gnd_level=0

vdd vdd 0 {vdd}

* references through their output impedance
vref_source vref_source 0 {vref}
rref vref_source vref 100
vstart_source vstart_source 0 dc {vstart} ac 0
rstart vstart_source vstart 1k

* sensor at the 0.35 V baseline
vsens_supply vsens_supply 0 dc {vsens} ac 0
rsensor vsens_supply vsens 41.43k
rload vsens 0 10k

* static controls
vaz1 az1 0 0
vaz az 0 {az_level*vdd}
vsens_switch ph_sens 0 {sens_level*vdd}
vgnd_switch ph_gnd 0 {gnd_level*vdd}
vdac dac 0 0
vrst rst 0 {vdd}
vwide wide 0 0
vclk clk_latch 0 0

* channel, held in one phase
xbias vdd 0 vref ib1 ib2 ib3 vcm armox_bias
xvi vdd 0 vref ib3 iramp armox_vi
xramp vdd 0 iramp vstart rst wide ramp armox_ramp
xfront vdd 0 vsens vref ramp ph_sens ph_gnd az1 dac dac dac dac dac dac dac dac vcm ib1 out1 armox_front
xcc2 in2 out1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xpre2 vdd 0 in2 vcm out2 az ib2 armox_preamp
xlatch vdd 0 out2 vcm clk_latch cmp armox_latch

* Close preamp1's AZ loop through a switch of the same size as its own, which
* is held open, with a sense source in series, because .noise reads only
* voltages. The charge through it lands on a 1 pF integrator.
xaz_copy out1 az az_sense 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
vaz_sense az_sense xfront.vx 0
fcharge 0 charge vaz_sense 1
ccharge charge 0 1p
rcharge charge 0 1e15 noisy=0

* probe VX's capacitance with the loops open
iprobe 0 xfront.vx dc 0 ac 0

* Hold VX and preamp2's input at their AZ points while the switches are open.
* These noiseless paths close the loops below 1 kHz, under the band, and
* carry the switches' leakage with a few millivolts of drop.
rhold1 out1 xfront.vx 1g noisy=0
rhold2 out2 in2 10g noisy=0

.control
* AZ: the charge left on VX, preamp2's held input, and vcm
noise v(charge) vsens_supply dec 20 9.4k 10g 1
set az_charge = "$&onoise_total"
print all > noise_az.txt
setplot const
noise v(in2) vsens_supply dec 20 9.4k 10g
set az_in2 = "$&onoise_total"
noise v(vcm) vsens_supply dec 20 9.4k 10g
set vcm_rms = "$&onoise_total"

* sensor sampling: the held noise of VX, k_S and C_VX
alterparam az_level=0
reset
noise v(xfront.vx) vsens_supply dec 20 9.4k 10g
set sens_on_vx = "$&onoise_total"
alter @vsens_supply[acmag] = 1
ac lin 1 10k 10k
let k_ratio = abs(v(xfront.vx) / v(vsens))
set k_s = "$&k_ratio"
alter @vsens_supply[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 10k 10k
let c_value = 1 / (2 * pi * 10k * abs(v(xfront.vx)))
set c_vx = "$&c_value"
alter @iprobe[acmag] = 0

* conversion: the comparator's noise over its gain from VX
alterparam sens_level=0
alterparam gnd_level=1
reset
alter @vstart_source[acmag] = 1
ac lin 1 10k 10k
let gain_ratio = abs(v(out2) / v(xfront.vx))
set gain_out2 = "$&gain_ratio"
let gain_ratio = abs(v(in2) / v(xfront.vx))
set gain_in2 = "$&gain_ratio"
alter @vstart_source[acmag] = 0
noise v(xfront.vx) vsens_supply dec 20 9.4k 10g
let sens_value = sqrt($sens_on_vx^2 - onoise_total^2)
set sens_vx = "$&sens_value"
noise v(out2) vsens_supply dec 20 9.4k 10g 1
set conv_out2 = "$&onoise_total"
print all > noise_crossing.txt
setplot const
let conv_vx = $conv_out2 / $gain_out2

* sum at VX, refer to the sensor
let az_vx = $az_charge * 1p / $c_vx
let total_vx = sqrt(az_vx^2 + ($az_in2 / $gain_in2)^2 + $sens_vx^2 + conv_vx^2)
let noise_uv = 1e6 * total_vx / $k_s
let vcm_uv = 1e6 * $vcm_rms
let az_uv = 1e6 * az_vx / $k_s
let az2_uv = 1e6 * $az_in2 / $gain_in2 / $k_s
let sens_uv = 1e6 * $sens_vx / $k_s
let conv_uv = 1e6 * conv_vx / $k_s
let c_vx_pf = $c_vx * 1e12

* scale each listing to uV at the sensor
let az_scale = 1e6 * 1p / $c_vx / $k_s
let crossing_scale = 1e6 / $gain_out2 / $k_s
print az_scale crossing_scale > noise_scale.txt
echo "k_s = $k_s"
echo "c_vx_pf = $&c_vx_pf"
echo "az_uv = $&az_uv"
echo "az2_uv = $&az2_uv"
echo "sens_uv = $&sens_uv"
echo "conv_uv = $&conv_uv"
echo "vcm_uv = $&vcm_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
