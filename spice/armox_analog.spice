* armox analog channel

.subckt armox_analog vdd vss vsens vref vstart clk az1 az2 ph_sens ph_gnd d7 d6 d5 d4 d3 d2 d1 d0
+ ramp_rst wide latch_en cmp

* bias, V-to-I and ramp
xbias vdd vss vref ib1 ib2 ib3 vcm armox_bias
xvi vdd vss vref ib3 iramp armox_vi
xramp vdd vss iramp vstart ramp_rst wide ramp armox_ramp

* input network and preamp1
xfront vdd vss vsens vref ramp ph_sens ph_gnd az1 d7 d6 d5 d4 d3 d2 d1 d0 vcm ib1 out1 armox_front

* preamp2 behind C_c2
xcc2 in2 out1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  $ 0.5 pF, preamp2's input on the top plate
xpre2 vdd vss in2 vcm out2 az2 ib2 armox_preamp

* latch, fired on the clock's falling edge while latch_en is high
* Its reference is vcm through an RC, so the latch's kickback stays off the
* vcm that preamp1 compares VX with.
xrvl vcm vcm_latch vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 95 kohm
xcvl vcm_latch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, 170 ns
xclkgate clk latch_en vss vss vdd vdd clk_latch sky130_fd_sc_hd__nor2b_2  $ clk_latch = latch_en and not clk; latch_en moves while clk is high
xlatch vdd vss out2 vcm_latch clk_latch cmp armox_latch

* wire loads
Cw_out1 out1 vss 30f
Cw_in2 in2 vss 10f
Cw_out2 out2 vss 20f
Cw_ramp ramp vss 40f
Cw_vcm vcm vss 60f
Cw_iramp iramp vss 30f
Cw_clk clk_latch vss 15f
.ends armox_analog
