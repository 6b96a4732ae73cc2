* armox DAC and input network

* rails and references through their output impedance
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 100
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k

* sensor at 0.90 V, the top of its range
* The plate step and the DAC's full scale then sweep VX over nearly the same span below the
* trip point, so preamp1's gate capacitance weighs both swings alike and drops out of the ratio.
vsens_supply vsens_supply 0 {vsens}
rsensor vsens_supply sens 10k
rload sens 0 10k

* bias preamp1 as armox_bias does
ib1 ib1 0 2.5u
ib2 ib2 0 1.0u
vcm_source vcm_source 0 {0.4*vref}
rvcm vcm_source vcm 32k
cvcm vcm 0 80p

* hold the ramp node at vstart as the reset does
vrst rst_source 0 {vdd}
rrst rst_source rst 50
xreset ramp rst vstart 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcramp1 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcramp2 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcramp3 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcramp4 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcramp5 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xcramp6 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
Cw_ramp ramp 0 70f

* input network and preamp1
xfront vdd 0 sens vref ramp ph_sens ph_gnd az1 d7 d6 d5 d4 d3 d2 d1 d0 vcm ib1 out1 armox_front

* load out1 with C_c2 and preamp2
xcc2 in2 out1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xpre2 vdd 0 in2 vcm out2 az2 ib2 armox_preamp
Cw_out1 out1 0 30f
Cw_in2 in2 0 10f
Cw_out2 out2 0 20f

* draw 1 uA from the plate for the sensor switch sweep only
iplate xfront.plate 0 0

* AZ to 2.0 us, preamp2's AZ 2 clocks later, sensor off at 2.15 us, plate to ground at 2.2 us
vaz1 az1_source 0 pwl(0 {vdd} 2.0u {vdd} 2.001u 0)
raz1 az1_source az1 50
vaz2 az2_source 0 pwl(0 {vdd} 2.1u {vdd} 2.101u 0)
raz2 az2_source az2 50
vsens_switch ph_sens_source 0 pwl(0 {vdd} 2.15u {vdd} 2.151u 0)
rsens_switch ph_sens_source ph_sens 50
vgnd_switch ph_gnd_source 0 pwl(0 0 2.2u 0 2.201u {vdd})
rgnd_switch ph_gnd_source ph_gnd 50

* step the code 0x00, 0x80 (3.7 us), 0x7F (5.2 us), 0x0F (6.7 us), 0x10 (8.2 us), 0xFF (9.7 us)
vd7 code7 0 pwl(0 0 3.7u 0 3.701u {vdd} 5.2u {vdd} 5.201u 0 9.7u 0 9.701u {vdd})
vd6 code6 0 pwl(0 0 5.2u 0 5.201u {vdd} 6.7u {vdd} 6.701u 0 9.7u 0 9.701u {vdd})
vd5 code5 0 pwl(0 0 5.2u 0 5.201u {vdd} 6.7u {vdd} 6.701u 0 9.7u 0 9.701u {vdd})
vd4 code4 0 pwl(0 0 5.2u 0 5.201u {vdd} 6.7u {vdd} 6.701u 0 8.2u 0 8.201u {vdd})
vd3 code3 0 pwl(0 0 5.2u 0 5.201u {vdd} 8.2u {vdd} 8.201u 0 9.7u 0 9.701u {vdd})
vd2 code2 0 pwl(0 0 5.2u 0 5.201u {vdd} 8.2u {vdd} 8.201u 0 9.7u 0 9.701u {vdd})
vd1 code1 0 pwl(0 0 5.2u 0 5.201u {vdd} 8.2u {vdd} 8.201u 0 9.7u 0 9.701u {vdd})
vd0 code0 0 pwl(0 0 5.2u 0 5.201u {vdd} 8.2u {vdd} 8.201u 0 9.7u 0 9.701u {vdd})
rd7 code7 d7 50
rd6 code6 d6 50
rd5 code5 d5 50
rd4 code4 d4 50
rd3 code3 d3 50
rd2 code2 d2 50
rd1 code1 d1 50
rd0 code0 d0 50

* plate driver fixtures: two DACs at 0xFF and 0x00, 1 uA drawn from or pushed into every plate
vhigh high_source 0 {vdd}
rhigh high_source high 50
vref_fixture vref_fixture 0 {vref}
vtop top_level 0 0.4
xdhigh vdd 0 vref_fixture high high high high high high high high top_high armox_dac
xdlow vdd 0 vref_fixture 0 0 0 0 0 0 0 0 top_low armox_dac
rtop_high top_high top_level 1k
rtop_low top_low top_level 1k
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

.save v(xfront.vx) v(xfront.plate) v(sens) v(vref) v(vref_fixture) v(xfront.xdac_plate7) v(out1)
.save v(xdhigh.plate7) v(xdhigh.plate6) v(xdhigh.plate5) v(xdhigh.plate4)
.save v(xdhigh.plate3) v(xdhigh.plate2) v(xdhigh.plate1) v(xdhigh.plate0)
.save v(xdlow.plate7) v(xdlow.plate6) v(xdlow.plate5) v(xdlow.plate4)
.save v(xdlow.plate3) v(xdlow.plate2) v(xdlow.plate1) v(xdlow.plate0)

.control
* measure the plate drivers at the operating point
echo "dac: plate drivers"
op
let rp = vector(8)
let rn = vector(8)
let rp[0] = v(vref_fixture) - v(xdhigh.plate0)
let rp[1] = v(vref_fixture) - v(xdhigh.plate1)
let rp[2] = v(vref_fixture) - v(xdhigh.plate2)
let rp[3] = v(vref_fixture) - v(xdhigh.plate3)
let rp[4] = v(vref_fixture) - v(xdhigh.plate4)
let rp[5] = v(vref_fixture) - v(xdhigh.plate5)
let rp[6] = v(vref_fixture) - v(xdhigh.plate6)
let rp[7] = v(vref_fixture) - v(xdhigh.plate7)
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

* sweep the sensor node over 0.13..0.95 V through the front's own switch
* Points outside the range weigh zero, so the sweep may overrun its ends.
echo "dac: sensor switch"
alter iplate dc = 1u
dc vsens_supply 0.24 1.92 0.01
let rtg = (v(sens) - v(xfront.plate)) / 1u
let inside = (v(sens) ge 0.13) * (v(sens) le 0.95)
let ron_tg_kohm = vecmax(rtg * inside) / 1k
let sens_low = vecmin(v(sens))
let sens_high = vecmax(v(sens))
echo "tg_sweep_low_v = $&sens_low"
echo "tg_sweep_high_v = $&sens_high"
echo "ron_tg_kohm = $&ron_tg_kohm"
alter iplate dc = 0

* run AZ, sampling and the code sequence
echo "dac: transient"
tran 1n 11.2u
meas tran vx_pre find v(xfront.vx) at=2.19u
meas tran plate_pre find v(xfront.plate) at=2.19u
meas tran vx_00 find v(xfront.vx) at=3.69u
meas tran plate_post find v(xfront.plate) at=3.69u
meas tran vx_80 find v(xfront.vx) at=5.19u
meas tran vx_7f find v(xfront.vx) at=6.69u
meas tran vx_0f find v(xfront.vx) at=8.19u
meas tran vx_10 find v(xfront.vx) at=9.69u
meas tran vx_ff find v(xfront.vx) at=11.19u
meas tran vref_dac find v(vref) at=11.19u
meas tran plate7_final find v(xfront.xdac_plate7) at=5.19u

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
echo "vx_00_v = $&vx_00"
echo "vx_ff_v = $&vx_ff"
echo "cd_ratio = $&cd_ratio"
echo "dac_step_mv = $&dac_step_mv"
echo "dnl_0f_lsb = $&dnl_0f"
echo "dnl_7f_lsb = $&dnl_7f"
echo "dac_dnl_lsb = $&dac_dnl_lsb"

* settle after the MSB flip at 3.7 us, to a tenth of a DAC step at each node
let plate_band = 0.1 * vref_dac / 256
let vx_band = 0.1 * lsb_vx
let plate_error = abs(v(xfront.xdac_plate7) - plate7_final)
let vx_error = abs(v(xfront.vx) - vx_80)
meas tran plate_settled when plate_error=plate_band cross=last from=3.7u to=5.19u
meas tran vx_settled when vx_error=vx_band cross=last from=3.7u to=5.19u
let settle_plate_ns = (plate_settled - 3.7005u) * 1e9
let settle_vx_ns = (vx_settled - 3.7005u) * 1e9
echo "settle_plate_ns = $&settle_plate_ns"
echo "settle_vx_ns = $&settle_vx_ns"
.endc

.end
