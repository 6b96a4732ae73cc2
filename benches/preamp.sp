* armox preamp1 on the input network

* rails, the front on its own source for preamp1's current
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* references through their output impedance
vref_source vref_source 0 {vref}
rref vref_source vref 100
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k

* sensor at 0.247 V, 1.2 mV above the bit-6 decision
vsens_supply vsens_supply 0 {vsens}
rsensor vsens_supply sens 62.87k
rload sens 0 10k

* bias as armox_bias gives it, vcm through its divider and decoupling
ib1 ib1 0 2.5u
ib2 ib2 0 1.0u
xcb1a ib1 vdd1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb1b ib1 vdd1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 ib2 vdd2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vcm_source vcm_source 0 {0.4*vref}
rvcm vcm_source vcm 32k
cvcm vcm 0 80p

* hold the ramp node at vstart as the reset does
vrst rst_source 0 {vdd}
rrst rst_source rst 50
xreset ramp rst vstart 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcramp1 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
xcramp2 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
xcramp3 ramp 0 sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
Cw_ramp ramp 0 70f

* input network and preamp1
xfront vdd1 0 sens vref ramp ph_sens ph_gnd az1 d7 d6 d5 d4 d3 d2 d1 d0 vcm ib1 out1 armox_front

* load out1 with C_c2, preamp2 and the latch
xcc2 in2 out1 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xpre2 vdd2 0 in2 vcm out2 az2 ib2 armox_preamp
xlatch vdd2 0 out2 vcm clk_latch latch_out armox_latch
vclk_latch clk_latch 0 0
Cw_out1 out1 0 30f
Cw_in2 in2 0 10f
Cw_out2 out2 0 20f
Cw_latch latch_out 0 20f

* Hold VX at the trip point through 1 Gohm for the operating point and the AC runs, where AZ
* is open. The transient raises it to 1 Tohm, because 1 nA into VX would move it by a tenth
* of a DAC step within the recovery.
rhold out1 xfront.vx 1G
rhold2 out2 in2 1G

* AZ to 2.0 us, preamp2's AZ 2 clocks later, sensor off at 2.15 us, plate to ground at 2.2 us
* The dc values hold AZ open for the operating point and the AC runs.
vaz1 az1_source 0 dc 0 pwl(0 {vdd} 2.0u {vdd} 2.001u 0)
raz1 az1_source az1 50
vaz2 az2_source 0 dc 0 pwl(0 {vdd} 2.1u {vdd} 2.101u 0)
raz2 az2_source az2 50
vsens_switch ph_sens_source 0 pwl(0 {vdd} 2.15u {vdd} 2.151u 0)
rsens_switch ph_sens_source ph_sens 50
vgnd_switch ph_gnd_source 0 pwl(0 0 2.2u 0 2.201u {vdd})
rgnd_switch ph_gnd_source ph_gnd 50

* search: MSB trial at 2.25 us for 64 clocks, then bit 6 from 5.45 us
vd7 code7 0 pwl(0 0 2.25u 0 2.251u {vdd} 5.45u {vdd} 5.451u 0)
vd6 code6 0 pwl(0 0 5.45u 0 5.451u {vdd})
vcode_low code_low 0 0
rd7 code7 d7 50
rd6 code6 d6 50
rd5 code_low d5 50
rd4 code_low d4 50
rd3 code_low d3 50
rd2 code_low d2 50
rd1 code_low d1 50
rd0 code_low d0 50

* open AZ switch of a third copy, with out and inn forced
vdd3 vdd3 0 {vdd}
vleak_out leak_out 0 0
vleak_inn leak_inn 0 0.55
xleak vdd3 0 leak_inn vcm leak_out 0 ib_leak armox_preamp
ib_leak ib_leak 0 2.5u

* output current probe for Rout
iprobe 0 out1 dc 0 ac 0

.save v(vdd1) v(out1) v(xfront.vx) v(sens) v(vcm) i(vleak_inn) v(xfront.xpre_tail) v(xfront.xpre_tail_mid) i(vdd1)

.control
set noaskquit

* operating point and supply current
echo "preamp: operating point and AC"
op
let idd = -i(vdd1)*1e6
echo "idd_ua = $&idd"
let vdd_val = v(vdd1)
set vdd_str = "$&vdd_val"

* open-loop gain from VX, driven through the sensor and C_S
alter @vsens_supply[acmag] = 1
ac dec 20 1k 100meg
let gain = mag(v(out1)/v(xfront.vx))
meas ac gain_lf find gain at=1k
let gain_db_v = 20*log10(gain_lf)
echo "gain_db = $&gain_db_v"
let level = gain_lf/sqrt(2)
meas ac f3 when gain=level fall=1
let f3_mhz = f3/1e6
echo "f3db_mhz = $&f3_mhz"
let tau = 1e9/(2*3.14159265*f3)
echo "tau_ns = $&tau"
meas ac gain_1m find gain at=1meg
set gain_str = "$&gain_lf"
set gain_1m_str = "$&gain_1m"

* output resistance at 20 kHz, where the 1 Gohm hold no longer loops, and gm as gain over it
alter @vsens_supply[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 20k 20k
let rout = vm(out1)
let rout_k = rout/1e3
echo "rout_kohm = $&rout_k"
let gm_v = $gain_str/rout*1e6
echo "gm_us = $&gm_v"

* rail rejection at 1 MHz, referred to the input
alter @iprobe[acmag] = 0
alter @vdd1[acmag] = 1
alter @vdd2[acmag] = 1
ac lin 1 1meg 1meg
let rail_gain_v = vm(out1)
let psrr = 20*log10($gain_1m_str/rail_gain_v)
echo "psrr_1m_db = $&psrr"
alter @vdd1[acmag] = 0
alter @vdd2[acmag] = 0

* leakage of the open AZ switch: out at 0 and at vdd, inn at 0.10 and 0.55 V
echo "preamp: AZ leakage and headroom"
set leak_list = ""
foreach vo 0 1
  foreach vi 0.10 0.55
    let vo_v = $vo*$vdd_str
    alter vleak_out dc = $&vo_v
    alter vleak_inn dc = $vi
    op
    let leak = abs(i(vleak_inn))*1e12
    set leak_list = "$leak_list $&leak"
  end
end
let leak_max = 0
foreach leak_value $leak_list
  if $leak_value > leak_max
    let leak_max = $leak_value
  end
end
echo "az_leak_pa = $&leak_max"
alter vleak_out dc = 0
alter vleak_inn dc = 0.55

* tail headroom with the rail 20 mV below its corner value
let vdd_low = $vdd_str - 0.02
alter vdd1 dc = $&vdd_low
op
let tail_v = v(vdd1) - v(xfront.xpre_tail)
let tail_top = v(vdd1) - v(xfront.xpre_tail_mid)
echo "tail_vds = $&tail_v"
echo "tail_top_vds = $&tail_top"
alter vdd1 dc = $vdd_str

* recovery from the MSB trial: AZ, d7 for one search step, then d6
alter rhold = 1e12
alter rhold2 = 1e12
echo "preamp: recovery"
tran 1n 10.25u
meas tran vx_trip find v(xfront.vx) at=2.19u
meas tran vx_msb find v(xfront.vx) at=5.44u
meas tran vx_end find v(xfront.vx) at=10.25u
meas tran out_end find v(out1) at=10.25u
let msb_overdrive_mv = (vx_msb - vx_trip)*1000
let end_overdrive_mv = (vx_end - vx_trip)*1000
let lsb_vx = (vx_msb - vx_end)/64
let lsb_vx_uv = lsb_vx*1e6
echo "msb_overdrive_mv = $&msb_overdrive_mv"
echo "end_overdrive_mv = $&end_overdrive_mv"
echo "lsb_vx_uv = $&lsb_vx_uv"
let band = $gain_str*0.1*lsb_vx
let err = abs(v(out1) - out_end)
meas tran t_settle when err=band cross=last from=5.45u
let recovery = (t_settle - 5.4505e-6)*1e9
echo "recovery_ns = $&recovery"
.endc

.end
