armox power: the channel and its logic as the kit's transistors, tracking and converting

* The logic is the Yosys netlist of the control on the kit's standard cells, so
* its switching current comes from the same rail. That netlist waits 32 clocks
* after reset (see the Makefile), so the search runs from 3.65 to 34.45 us,
* then the zero-change conversion and the +50 mV one. The power is averaged
* from the search's start to the end of the +50 mV conversion.

.include channel.inc
.include $ROOT/build/gates/armox_ctrl_gates.spice

* rail ramps up in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})

* reset, fine range, no track request
vrst rst_n_source 0 pwl(0 0 2.03u 0 2.031u {vdd})
rrst rst_n_source rst_n 50
vrange range_i_source 0 0
rrange range_i_source range_i 50
vtrack track_i_source 0 0
rtrack track_i_source track_i 50

* R_S: 41.43 kohm (0.35 V), then 35.0 kohm (+50 mV)
vrs rs 0 pwl(0 41.43k 40.5u 41.43k 40.51u 35.0k)

* control logic behind a clock buffer, as its clock tree will have
xclock_buffer clk 0 0 vdd vdd clk_logic sky130_fd_sc_hd__clkbuf_16
xlogic clk_logic rst_n range_i track_i cmp az1 az2 ph_sens ph_gnd d7 d6 d5 d4 d3 d2 d1 d0 ramp_rst wide latch_en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ baseline7 baseline6 baseline5 baseline4 baseline3 baseline2 baseline1 baseline0
+ range_o valid ovr udr vdd 0 armox_ctrl_gates

* loads of the result register's outputs
Cw_valid valid 0 5f
Cw_range_o range_o 0 5f

.save v(valid) v(az1) v(vdd) vdd#branch
.tran 20n 66u

.control
run
meas tran t_az when v(az1)=0.9 fall=1
meas tran t_zero when v(valid)=0.9 rise=1 td=3u
meas tran t_step when v(valid)=0.9 rise=2 td=3u
let rail_power = -v(vdd) * vdd#branch
meas tran power_w avg rail_power from=3.65u to=$&t_step
let power_uw = power_w * 1e6
echo "power_uw = $&power_uw"
.endc
.end
