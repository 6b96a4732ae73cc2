* armox DAC and input network

* supply the rails and references
vdd vdd 0 {vdd}
vrefsrc vref_out 0 {vref}
rref vref_out vref 50
vstartsrc vstart_out 0 {vstart}
vhold hold_level 0 0.4

* bias the sensor at its 0.35 V baseline
vsensor sensor_supply 0 {vsens}
rsensor sensor_supply sens 41.43k
rload sens 0 10k

* Build the input network as armox_front has it, with the preamp left out, because its
* nonlinear gate capacitance would skew the ratio taken from two swings of VX.
.subckt units5 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
.ends units5

* Keep these switch sizes equal to armox_front's.
.subckt sensor_switch vdd vss in plate ph
xi_n ph_b ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi_p ph_b ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs_n plate ph in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs_p plate ph_b in vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends sensor_switch

* sample on C_S, 50 units
xcs1 vx plate units5
xcs2 vx plate units5
xcs3 vx plate units5
xcs4 vx plate units5
xcs5 vx plate units5
xcs6 vx plate units5
xcs7 vx plate units5
xcs8 vx plate units5
xcs9 vx plate units5
xcs10 vx plate units5

* couple the ramp through C_R, 65 units
xcr1 vx ramp units5
xcr2 vx ramp units5
xcr3 vx ramp units5
xcr4 vx ramp units5
xcr5 vx ramp units5
xcr6 vx ramp units5
xcr7 vx ramp units5
xcr8 vx ramp units5
xcr9 vx ramp units5
xcr10 vx ramp units5
xcr11 vx ramp units5
xcr12 vx ramp units5
xcr13 vx ramp units5

* switch the plate and drive the DAC
xsw vdd 0 sens plate ph_sens sensor_switch
xg_n plate ph_gnd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdac vdd 0 vref d7 d6 d5 d4 d3 d2 d1 d0 vx armox_dac
Cw_vx vx 0 100f
Cw_plate plate 0 60f
Cw_ramp ramp 0 80f

* load VX with preamp1's input, about 0.2 pF
xcin vx 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Hold VX near VCM through a long NMOS while the preamp is out.
xhold vx hold hold_node 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
rhold hold_node hold_level 1k

* hold the ramp in reset through C_RAMP and 10 kohm to vstart
xcramp1 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcramp2 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcramp3 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcramp4 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcramp5 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcramp6 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xrreset ramp vstart_out 0 sky130_fd_pr__res_high_po w=0.35 l=10.5

* release VX at 0.5 us, open the sensor at 0.6 us, ground the plate at 0.65 us
vhold_ctl hold_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rhold_ctl hold_src hold 50
vsens_ctl ph_sens_src 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0)
rsens_ctl ph_sens_src ph_sens 50
vgnd_ctl ph_gnd_src 0 pwl(0 0 0.65u 0 0.651u {vdd})
rgnd_ctl ph_gnd_src ph_gnd 50

* step the code 0x00, 0x80 (2.0 us), 0x7F (3.5 us), 0x0F (5.0 us), 0x10 (6.5 us), 0xFF (8.0 us)
vd7 code7 0 pwl(0 0 2.0u 0 2.001u {vdd} 3.5u {vdd} 3.501u 0 8.0u 0 8.001u {vdd})
vd6 code6 0 pwl(0 0 3.5u 0 3.501u {vdd} 5.0u {vdd} 5.001u 0 8.0u 0 8.001u {vdd})
vd5 code5 0 pwl(0 0 3.5u 0 3.501u {vdd} 5.0u {vdd} 5.001u 0 8.0u 0 8.001u {vdd})
vd4 code4 0 pwl(0 0 3.5u 0 3.501u {vdd} 5.0u {vdd} 5.001u 0 6.5u 0 6.501u {vdd})
vd3 code3 0 pwl(0 0 3.5u 0 3.501u {vdd} 6.5u {vdd} 6.501u 0 8.0u 0 8.001u {vdd})
vd2 code2 0 pwl(0 0 3.5u 0 3.501u {vdd} 6.5u {vdd} 6.501u 0 8.0u 0 8.001u {vdd})
vd1 code1 0 pwl(0 0 3.5u 0 3.501u {vdd} 6.5u {vdd} 6.501u 0 8.0u 0 8.001u {vdd})
vd0 code0 0 pwl(0 0 3.5u 0 3.501u {vdd} 6.5u {vdd} 6.501u 0 8.0u 0 8.001u {vdd})
rd7 code7 d7 50
rd6 code6 d6 50
rd5 code5 d5 50
rd4 code4 d4 50
rd3 code3 d3 50
rd2 code2 d2 50
rd1 code1 d1 50
rd0 code0 d0 50

* load the on-resistance fixtures: a sensor switch swept over 0.13..0.95 V, and two DACs at
* codes 0xFF and 0x00 with 1 uA drawn from or pushed into every plate
vtg tg_in 0 0.5
xtg vdd 0 tg_in tg_out vdd sensor_switch
itg tg_out 0 1u
vhigh high_src 0 {vdd}
rhigh high_src high 50
vref_fixture vref_fix 0 {vref}
xdhigh vdd 0 vref_fix high high high high high high high high top_high armox_dac
xdlow vdd 0 vref_fix 0 0 0 0 0 0 0 0 top_low armox_dac
rtop_high top_high hold_level 1k
rtop_low top_low hold_level 1k
ih7 xdhigh.plate7 0 1u
ih6 xdhigh.plate6 0 1u
ih5 xdhigh.plate5 0 1u
ih4 xdhigh.plate4 0 1u
ih3 xdhigh.plate3 0 1u
ih2 xdhigh.plate2 0 1u
ih1 xdhigh.plate1 0 1u
ih0 xdhigh.plate0 0 1u
il7 vdd xdlow.plate7 1u
il6 vdd xdlow.plate6 1u
il5 vdd xdlow.plate5 1u
il4 vdd xdlow.plate4 1u
il3 vdd xdlow.plate3 1u
il2 vdd xdlow.plate2 1u
il1 vdd xdlow.plate1 1u
il0 vdd xdlow.plate0 1u

.save v(vx) v(plate) v(vref) v(vref_fix) v(xdac.plate7) v(ramp) v(tg_in) v(tg_out)
.save v(xdhigh.plate7) v(xdhigh.plate6) v(xdhigh.plate5) v(xdhigh.plate4)
.save v(xdhigh.plate3) v(xdhigh.plate2) v(xdhigh.plate1) v(xdhigh.plate0)
.save v(xdlow.plate7) v(xdlow.plate6) v(xdlow.plate5) v(xdlow.plate4)
.save v(xdlow.plate3) v(xdlow.plate2) v(xdlow.plate1) v(xdlow.plate0)

.control
* measure the driver resistances at the operating point
echo "dac: on-resistance"
op
let rp = vector(8)
let rn = vector(8)
let rp[0] = v(vref_fix) - v(xdhigh.plate0)
let rp[1] = v(vref_fix) - v(xdhigh.plate1)
let rp[2] = v(vref_fix) - v(xdhigh.plate2)
let rp[3] = v(vref_fix) - v(xdhigh.plate3)
let rp[4] = v(vref_fix) - v(xdhigh.plate4)
let rp[5] = v(vref_fix) - v(xdhigh.plate5)
let rp[6] = v(vref_fix) - v(xdhigh.plate6)
let rp[7] = v(vref_fix) - v(xdhigh.plate7)
let rn[0] = v(xdlow.plate0)
let rn[1] = v(xdlow.plate1)
let rn[2] = v(xdlow.plate2)
let rn[3] = v(xdlow.plate3)
let rn[4] = v(xdlow.plate4)
let rn[5] = v(xdlow.plate5)
let rn[6] = v(xdlow.plate6)
let rn[7] = v(xdlow.plate7)
let ron_p_kohm = vecmax(rp) / 1u / 1k
let ron_n_kohm = vecmax(rn) / 1u / 1k
let ron_drv_kohm = ron_p_kohm
if ron_n_kohm > ron_p_kohm
  let ron_drv_kohm = ron_n_kohm
end
echo "ron_drv_p_kohm = $&ron_p_kohm"
echo "ron_drv_n_kohm = $&ron_n_kohm"
echo "ron_drv_kohm = $&ron_drv_kohm"

* sweep the sensor switch
dc vtg 0.13 0.95 0.01
let rtg = (v(tg_in) - v(tg_out)) / 1u
let ron_tg_kohm = vecmax(rtg) / 1k
echo "ron_tg_kohm = $&ron_tg_kohm"

* run the sampling and the code sequence
echo "dac: transient"
tran 1n 9.5u
meas tran vx_pre find v(vx) at=0.64u
meas tran plate_pre find v(plate) at=0.64u
meas tran vx_00 find v(vx) at=1.99u
meas tran plate_post find v(plate) at=1.99u
meas tran vx_80 find v(vx) at=3.49u
meas tran vx_7f find v(vx) at=4.99u
meas tran vx_0f find v(vx) at=6.49u
meas tran vx_10 find v(vx) at=7.99u
meas tran vx_ff find v(vx) at=9.49u
meas tran vref_dac find v(vref) at=9.49u
meas tran plate7_final find v(xdac.plate7) at=3.49u

* derive the ratio, the step and the carries from settled levels
let k_s = (vx_pre - vx_00) / (plate_pre - plate_post)
let lsb_vx = (vx_ff - vx_00) / 255
let k_d = lsb_vx * 256 / vref_dac
let cd_ratio = k_d / k_s
let dac_step_mv = lsb_vx / k_s * 1000
let dnl_0f = (vx_10 - vx_0f) / lsb_vx - 1
let dnl_7f = (vx_80 - vx_7f) / lsb_vx - 1
let dac_dnl_lsb = dnl_7f
if abs(dnl_0f) > abs(dnl_7f)
  let dac_dnl_lsb = dnl_0f
end
echo "k_s = $&k_s"
echo "cd_ratio = $&cd_ratio"
echo "dac_step_mv = $&dac_step_mv"
echo "dnl_0f_lsb = $&dnl_0f"
echo "dnl_7f_lsb = $&dnl_7f"
echo "dac_dnl_lsb = $&dac_dnl_lsb"

* settling after the MSB flip at 2.0 us, to a tenth of a DAC step at each node
let plate_band = 0.1 * vref_dac / 256
let vx_band = 0.1 * lsb_vx
let plate_error = abs(v(xdac.plate7) - plate7_final)
let vx_error = abs(v(vx) - vx_80)
meas tran plate_settled when plate_error=plate_band cross=last from=2.0u to=3.49u
meas tran vx_settled when vx_error=vx_band cross=last from=2.0u to=3.49u
let settle_plate_ns = (plate_settled - 2.0005u) * 1e9
let settle_vx_ns = (vx_settled - 2.0005u) * 1e9
echo "settle_plate_ns = $&settle_plate_ns"
echo "settle_vx_ns = $&settle_vx_ns"
.endc

.end
