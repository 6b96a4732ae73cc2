armox loops: the V-to-I loop and each preamplifier's AZ loop, with their real loads

* The channel is held with both preamplifiers in AZ, the sensor on C_S and the
* ramp in reset. Each loop feeds its input straight back, so a test signal at
* the other input gives the loop gain without breaking the loop:
*   V-to-I:   the pair compares vref with the resistor's top (fb), so
*             H = v(fb)/v(vref) = T/(1+T) and T = H/(1-H).
*   preamps:  the AZ switch ties out to inn, so T = v(inn)/(v(inp) - v(inn)),
*             with the signal in series with vcm at that preamplifier's inp.

vdd vdd 0 {vdd}

* references through their output impedance, vref carrying the V-to-I's test signal
vref_source vref_source 0 dc {vref} ac 0
rref vref_source vref 100
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k

* sensor at the 0.35 V baseline
vsens_supply vsens_supply 0 {vsens}
rsensor vsens_supply vsens 41.43k
rload vsens 0 10k

* static controls: AZ, sensor on, DAC on ground, ramp in reset, latch idle
vaz az 0 {vdd}
vsens_switch ph_sens 0 {vdd}
vgnd_switch ph_gnd 0 0
vdac dac 0 0
vrst rst 0 {vdd}
vwide wide 0 0
vclk clk_latch 0 0

* channel, with a test source in series with vcm at each preamplifier
xbias vdd 0 vref ib1 ib2 ib3 vcm armox_bias
xvi vdd 0 vref ib3 iramp armox_vi
xramp vdd 0 iramp vstart rst wide ramp armox_ramp
vtest1 vcm1 vcm dc 0 ac 0
xfront vdd 0 vsens vref ramp ph_sens ph_gnd az dac dac dac dac dac dac dac dac vcm1 ib1 out1 armox_front
xcc2 in2 out1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
vtest2 vcm2 vcm dc 0 ac 0
xpre2 vdd 0 in2 vcm2 out2 az ib2 armox_preamp
xlatch vdd 0 out2 vcm clk_latch cmp armox_latch
Cw_out1 out1 0 30f
Cw_out2 out2 0 20f

.control
op

* V-to-I loop
alter @vref_source[acmag] = 1
ac dec 40 10 1g
let vi_loop = (v(xvi.fb) / v(vref)) / (1 - v(xvi.fb) / v(vref))
meas ac vi_fc when vdb(vi_loop)=0 fall=1
let vi_phase = 180 * cph(vi_loop) / pi
meas ac vi_phase_fc find vi_phase at=vi_fc
let vi_pm_deg = 180 + vi_phase_fc
let vi_crossover_mhz = vi_fc / 1e6
echo "vi_crossover_mhz = $&vi_crossover_mhz"
echo "vi_pm_deg = $&vi_pm_deg"
alter @vref_source[acmag] = 0

* preamp1 in AZ with the input network on VX
alter @vtest1[acmag] = 1
ac dec 40 1k 1g
let az1_loop = v(xfront.vx) / (v(vcm1) - v(xfront.vx))
meas ac az1_fc when vdb(az1_loop)=0 fall=1
let az1_phase = 180 * cph(az1_loop) / pi
meas ac az1_phase_fc find az1_phase at=az1_fc
let az1_pm = 180 + az1_phase_fc
echo "az_pm_deg = $&az1_pm"
alter @vtest1[acmag] = 0

* preamp2 in AZ behind C_c2, the latch on its output
alter @vtest2[acmag] = 1
ac dec 40 1k 1g
let az2_loop = v(in2) / (v(vcm2) - v(in2))
meas ac az2_fc when vdb(az2_loop)=0 fall=1
let az2_phase = 180 * cph(az2_loop) / pi
meas ac az2_phase_fc find az2_phase at=az2_fc
let az2_pm = 180 + az2_phase_fc
echo "az_pm_deg = $&az2_pm"
.endc
.end
