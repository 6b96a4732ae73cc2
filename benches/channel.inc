* armox channel testbench harness

.options klu

* clock with 1 ns edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_source clk 50

* references through their output impedance
vref_source vref_source 0 {vref}
rref vref_source vref 100
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k

* sensor: R_S from the sensor supply over R_L = 10 kohm, R_S set by the node rs in ohms
vsens_supply vsens_supply 0 {vsens}
bsensor vsens_supply vsens i = v(vsens_supply, vsens) / v(rs)
rload vsens 0 10k

* channel
.include ../spice/armox_analog.spice
xa vdd 0 vsens vref vstart clk az1 az2 ph_sens ph_gnd d7 d6 d5 d4 d3 d2 d1 d0 ramp_rst wide latch_en cmp armox_analog
