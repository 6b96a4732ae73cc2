* armox control logic in d_cosim

* control logic in d_cosim, its outputs MSB first as vlnggen lists them
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model armox_ctrl d_cosim simulation="$ROOT/build/cosim/armox_ctrl_cosim.so" delay=0.5n
abridge_in [clk rst_n range_i track_i cmp] [clk_d rst_n_d range_i_d track_i_d cmp_d] to_logic
actrl [cmp_d track_i_d range_i_d rst_n_d clk_d]
+ [latch_en_d wide_d ramp_rst_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ph_gnd_d ph_sens_d az2_d az1_d
+ udr_d ovr_d valid_d range_o_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] armox_ctrl

* switch controls through the kit's buffers, as the logic's own cells drive them
abridge_switches [latch_en_d wide_d ramp_rst_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ph_gnd_d ph_sens_d az2_d az1_d]
+ [latch_en_l wide_l ramp_rst_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l ph_gnd_l ph_sens_l az2_l az1_l] to_analog
xbuf_latch_en latch_en_l 0 0 vdd vdd latch_en sky130_fd_sc_hd__buf_2
xbuf_wide wide_l 0 0 vdd vdd wide sky130_fd_sc_hd__buf_2
xbuf_ramp_rst ramp_rst_l 0 0 vdd vdd ramp_rst sky130_fd_sc_hd__buf_2
xbuf_d7 d7_l 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbuf_d6 d6_l 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf_d5 d5_l 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf_d4 d4_l 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_l 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_l 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_l 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_l 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf_ph_gnd ph_gnd_l 0 0 vdd vdd ph_gnd sky130_fd_sc_hd__buf_2
xbuf_ph_sens ph_sens_l 0 0 vdd vdd ph_sens sky130_fd_sc_hd__buf_2
xbuf_az2 az2_l 0 0 vdd vdd az2 sky130_fd_sc_hd__buf_2
xbuf_az1 az1_l 0 0 vdd vdd az1 sky130_fd_sc_hd__buf_2

* result register, observed only
abridge_result [udr_d ovr_d valid_d range_o_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [udr ovr valid range_o b7 b6 b5 b4 b3 b2 b1 b0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog
bcode code 0 v = (1*v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9)) / {vdd}
bbaseline baseline 0 v = (1*v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7)) / {vdd}
