* armox preamp1 design bench

* rails, preamp1 on its own source for its current
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* vcm stand-ins for the bias block's divider output
* Preamp2 and the latch get their own copy so that out2 does not reach preamp1's inp through vcm.
vcm_src vcm_src 0 0.40
rvcm vcm_src vcm 50k
cvcm vcm 0 40p
rvcm2 vcm_src vcm2 50k
cvcm2 vcm2 0 40p

* bias stand-ins, current sinks from ib as the bias block's mirrors are
ib1 ib1 0 2.5u
ib2 ib2 0 1.0u

* VX, 24 pF of MIM units, about half of them driven as the DAC and ramp plates drive it
vdrive drive_src 0 pwl(0 0 2.5u 0 2.501u 0.3 3.7u 0.3 3.701u 0.002)
rdrive drive_src drive 50
xcd1 drive vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 drive vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd3 drive vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd4 drive vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd5 drive vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd6 drive vx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx1 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx2 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx3 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx4 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx5 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx6 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcx7 vx 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* preamp1, AZ closed until 2 us
vaz az_src 0 pwl(0 0 0.1u 0 0.101u {vdd} 2u {vdd} 2.001u 0)
raz az_src az 50
x1 vdd1 0 vx vcm out1 az ib1 armox_preamp
Cw_out1 out1 0 20f

* 1 Gohm holds preamp1 at its trip point for the operating point, in place of the closed switch
rhold1 out1 vx 1G

* load: C_c2 into preamp2 with its AZ open, and the latch
xcc2 out1 in2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
x2 vdd2 0 in2 vcm2 out2 0 ib2 armox_preamp
rhold2 out2 in2 100G
Cw_out2 out2 0 20f
x3 vdd2 0 out2 vcm2 clk_latch latch_out armox_latch
vclk_latch clk_latch 0 0
Cw_latch latch_out 0 20f

* open AZ switch of a third copy, with out and inn forced
vdd3 vdd3 0 {vdd}
vleak_out leak_out 0 0
vleak_inn leak_inn 0 0.55
x4 vdd3 0 leak_inn vcm leak_out 0 ib_leak armox_preamp
ib_leak ib_leak 0 2.5u

* output current probe for Rout
iprobe 0 out1 dc 0 ac 0

.save v(vdd1) v(out1) v(vx) i(vleak_inn) v(drive) v(x1.tail) v(x1.tail_mid) i(vdd1)

.control
set noaskquit

* operating point and supply current
op
let idd = -i(vdd1)*1e6
echo "idd_ua = $&idd"
let vdd_val = v(vdd1)
set vdd_str = "$&vdd_val"

* open-loop gain from inn with the real load
alter @vdrive[acmag] = 1
ac dec 20 1k 100meg
let gain = mag(v(out1)/v(vx))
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
alter @vdrive[acmag] = 0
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
let tail_v = v(vdd1) - v(x1.tail)
let tail_top = v(vdd1) - v(x1.tail_mid)
echo "tail_vds = $&tail_v"
echo "tail_top_vds = $&tail_top"
alter vdd1 dc = $vdd_str

* saturation recovery: AZ, then VX 150 mV high for a search step, then 1 mV above the trip point
tran 2n 6.5u
meas tran vx_az find v(vx) at=2.4u
meas tran out_az find v(out1) at=2.4u
meas tran out_end find v(out1) at=6.5u
let band = $gain_str*1.1e-4
let err = abs(v(out1) - out_end)
meas tran t_settle when err=band cross=last
let recovery = (t_settle - 3.701e-6)*1e9
echo "recovery_ns = $&recovery"
.endc

.end
