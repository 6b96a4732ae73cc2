* armox ramp slope ratio

* rail, references through a buffer's output resistance
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k
vstart vstart_src 0 {vstart}
rstart vstart_src vstart 1k

* control, 1 ns edges through 50 ohm
* fine ramp released at 2 us, reset at 53.2 us, wide set at 54.2 us, wide ramp from 56.2 us
vrst rst_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 53.2u 0 53.201u {vdd} 56.2u {vdd} 56.201u 0)
rrst rst_src rst 50
vwide wide_src 0 pwl(0 0 54.2u 0 54.201u {vdd})
rwide wide_src wide 50

* bias, consumers of ib1 and ib2 stood in by PMOS diodes
xbias vdd 0 vref ib1 ib2 ib3 vcm armox_bias
xd1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xd2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* converter and ramp
xvi vdd 0 vref ib3 iin armox_vi
xramp vdd 0 iin vstart rst wide ramp armox_ramp

* front-end load: C_R (9.1 pF) in series with the rest of VX (about 15 pF)
xcr1 ramp vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr2 ramp vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr3 ramp vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr4 ramp vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcr5 ramp vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx1 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx2 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx3 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx4 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx5 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx6 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx7 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx8 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* VX floats in the channel; this only gives the operating point a DC path
rvx vx 0 100g

.save v(ramp)

.control
tran 20n 107.5u
meas tran fine_a find v(ramp) at=7.12u
meas tran fine_b find v(ramp) at=48.08u
meas tran wide_a find v(ramp) at=61.32u
meas tran wide_b find v(ramp) at=102.28u
meas tran wide_top find v(ramp) at=107.38u
let fine_slope = (fine_b - fine_a)/40.96e-6
let wide_slope = (wide_b - wide_a)/40.96e-6
let ratio = wide_slope/fine_slope
let fine_v_ms = fine_slope*1e-3
let wide_top_v = wide_top
echo "ratio = $&ratio"
echo "fine_v_ms = $&fine_v_ms"
echo "wide_top_v = $&wide_top_v"
.endc

.end
