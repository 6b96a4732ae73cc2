* armox auto-zero loops

* rail
vdd vdd 0 {vdd}

* bias stand-ins, current sinks from ib as the bias block's mirrors are
ib1 ib1 0 2.5u
ib2 ib2 0 1.0u

* vcm stand-ins with the bias block's output impedance, a separate copy for each preamp
* The AC test signal rides on each in turn.
vcm1_src vcm1_src 0 dc 0.40 ac 0
rvcm1 vcm1_src vcm1 50k
cvcm1 vcm1 0 40p
vcm2_src vcm2_src 0 dc 0.40 ac 0
rvcm2 vcm2_src vcm2 50k
cvcm2 vcm2 0 40p

* input network stand-in: VX as 24 pF of MIM units to ground
xcx1 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx2 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx3 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx4 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx5 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx6 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx7 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx8 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx9 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx10 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx11 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx12 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx13 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* both preamps in AZ, C_c2 between them, the latch on preamp2
vaz az 0 {vdd}
x1 vdd 0 vx vcm1 out1 az ib1 armox_preamp
Cw_out1 out1 0 20f
xcc2 out1 in2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
x2 vdd 0 in2 vcm2 out2 az ib2 armox_preamp
Cw_out2 out2 0 20f
vclk clk 0 0
x3 vdd 0 out2 vcm2 clk cmp armox_latch
Cw_cmp cmp 0 20f

.save v(vx) v(vcm1) v(in2) v(vcm2)

.control
set noaskquit
op

* The loop is opened at the pair's input: with the AZ switch closed, out and inn follow inp,
* and the loop gain is v(inn)/(v(inp) - v(inn)) with the test signal on inp.
alter @vcm1_src[acmag] = 1
ac dec 40 1k 1g
let loop1 = v(vx)/(v(vcm1) - v(vx))
meas ac fc1 when vdb(loop1)=0 fall=1
let ph1 = 180*cph(loop1)/pi
meas ac phase1 find ph1 at=fc1
let pm1 = 180 + phase1
echo "az_pm_deg = $&pm1"
let fc1_mhz = fc1/1e6
echo "preamp1_crossover_mhz = $&fc1_mhz"

alter @vcm1_src[acmag] = 0
alter @vcm2_src[acmag] = 1
ac dec 40 1k 1g
let loop2 = v(in2)/(v(vcm2) - v(in2))
meas ac fc2 when vdb(loop2)=0 fall=1
let ph2 = 180*cph(loop2)/pi
meas ac phase2 find ph2 at=fc2
let pm2 = 180 + phase2
echo "az_pm_deg = $&pm2"
let fc2_mhz = fc2/1e6
echo "preamp2_crossover_mhz = $&fc2_mhz"
.endc

.end
