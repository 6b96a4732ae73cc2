* armox model fixture: the channel on static controls, for the model's parameters

* The channel runs one fine cycle and one wide one, its controls from sources
* with 1 ns edges through 50 ohm and the clock running, so the latch fires
* while latch_en is high. Fine cycle: AZ to 6.0 us, preamp2's AZ to 6.1 us,
* sensor switch off at 6.15 us, plate to ground at 6.2 us, each DAC bit alone
* for 1 us from 7.5 us (MSB first), code 0x48 from 16.0 us, ramp released at
* 18.0 us for 1024 clocks. Wide cycle: reset and AZ at 69.2 us, wide at
* 69.3 us, the same steps from 74.2 us without the single bits, ramp released
* at 76.45 us for 300 clocks. Code 0x48 leaves VX about 23 mV below its trip
* point, so each ramp crosses it late, after passing through the levels that
* VX takes in a conversion. A last fine cycle runs as a zero-change conversion
* does: reset and AZ at 91.45 us, fine at 91.55 us, AZ open at 96.45 us, the
* plate to ground with code 0x5A at 96.65 us, ramp released at 98.65 us for
* 200 clocks. Then the sensor moves to 0.95 V and one more AZ ends at
* 113.65 us, with the plate to ground and code 0xF6 at 113.85 us, so that the
* two zero-change levels of VX, at both ends of the sensor's range, sit next
* to the trip point.

* The rail is steady, so the run starts from the settled bias and vcm, as the
* channel is after its start-up wait.
vdd vdd 0 {vdd}

* clock with 1 ns edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_source clk 50

* references through their output impedance
vref_source vref_source 0 {vref}
rref vref_source vref 100
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k

* sensor at 0.35 V, then at 0.95 V for the last cycle, R_S set by the node rs in ohms
vsens_supply vsens_supply 0 {vsens}
vrs rs 0 pwl(0 41.43k 108.7u 41.43k 108.71u 8.947k)
bsensor vsens_supply vsens i = v(vsens_supply, vsens) / v(rs)
rload vsens 0 10k

* AZ, switches and ramp
vaz1 az1_source 0 pwl(0 {vdd} 6.0u {vdd} 6.001u 0 69.2u 0 69.201u {vdd} 74.2u {vdd} 74.201u 0 91.45u 0 91.451u {vdd} 96.45u {vdd} 96.451u 0 108.65u 0 108.651u {vdd} 113.65u {vdd} 113.651u 0)
raz1 az1_source az1 50
vaz2 az2_source 0 pwl(0 {vdd} 6.1u {vdd} 6.101u 0 69.2u 0 69.201u {vdd} 74.3u {vdd} 74.301u 0 91.45u 0 91.451u {vdd} 96.55u {vdd} 96.551u 0 108.65u 0 108.651u {vdd} 113.75u {vdd} 113.751u 0)
raz2 az2_source az2 50
vph_sens ph_sens_source 0 pwl(0 {vdd} 6.15u {vdd} 6.151u 0 69.2u 0 69.201u {vdd} 74.35u {vdd} 74.351u 0 91.45u 0 91.451u {vdd} 96.6u {vdd} 96.601u 0 108.65u 0 108.651u {vdd} 113.8u {vdd} 113.801u 0)
rph_sens ph_sens_source ph_sens 50
vph_gnd ph_gnd_source 0 pwl(0 0 6.2u 0 6.201u {vdd} 69.2u {vdd} 69.201u 0 74.4u 0 74.401u {vdd} 91.45u {vdd} 91.451u 0 96.65u 0 96.651u {vdd} 108.65u {vdd} 108.651u 0 113.85u 0 113.851u {vdd})
rph_gnd ph_gnd_source ph_gnd 50
vramp_rst ramp_rst_source 0 pwl(0 {vdd} 18.0u {vdd} 18.001u 0 69.2u 0 69.201u {vdd} 76.45u {vdd} 76.451u 0 91.45u 0 91.451u {vdd} 98.65u {vdd} 98.651u 0 108.65u 0 108.651u {vdd})
rramp_rst ramp_rst_source ramp_rst 50
vwide wide_source 0 pwl(0 0 69.3u 0 69.301u {vdd} 91.55u {vdd} 91.551u 0)
rwide wide_source wide 50
vlatch_en latch_en_source 0 pwl(0 0 18.0u 0 18.001u {vdd} 69.2u {vdd} 69.201u 0 76.45u 0 76.451u {vdd} 91.45u {vdd} 91.451u 0 98.65u 0 98.651u {vdd} 108.65u {vdd} 108.651u 0)
rlatch_en latch_en_source latch_en 50

* DAC: each bit alone, then 0x48 (bits 6, 3) in the fine and wide cycles
vd7 d7_source 0 pwl(0 0 7.5u 0 7.501u {vdd} 8.5u {vdd} 8.501u 0 113.85u 0 113.851u {vdd})
vd6 d6_source 0 pwl(0 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0 16.0u 0 16.001u {vdd} 69.2u {vdd} 69.201u 0 74.45u 0 74.451u {vdd} 91.45u {vdd} 91.451u 0 96.65u 0 96.651u {vdd} 108.65u {vdd} 108.651u 0 113.85u 0 113.851u {vdd})
vd5 d5_source 0 pwl(0 0 9.5u 0 9.501u {vdd} 10.5u {vdd} 10.501u 0 113.85u 0 113.851u {vdd})
vd4 d4_source 0 pwl(0 0 10.5u 0 10.501u {vdd} 11.5u {vdd} 11.501u 0 96.65u 0 96.651u {vdd} 108.65u {vdd} 108.651u 0 113.85u 0 113.851u {vdd})
vd3 d3_source 0 pwl(0 0 11.5u 0 11.501u {vdd} 12.5u {vdd} 12.501u 0 16.0u 0 16.001u {vdd} 69.2u {vdd} 69.201u 0 74.45u 0 74.451u {vdd} 91.45u {vdd} 91.451u 0 96.65u 0 96.651u {vdd} 108.65u {vdd} 108.651u 0)
vd2 d2_source 0 pwl(0 0 12.5u 0 12.501u {vdd} 13.5u {vdd} 13.501u 0 113.85u 0 113.851u {vdd})
vd1 d1_source 0 pwl(0 0 13.5u 0 13.501u {vdd} 14.5u {vdd} 14.501u 0 96.65u 0 96.651u {vdd} 108.65u {vdd} 108.651u 0 113.85u 0 113.851u {vdd})
vd0 d0_source 0 pwl(0 0 14.5u 0 14.501u {vdd} 15.5u {vdd} 15.501u 0)
rd7 d7_source d7 50
rd6 d6_source d6 50
rd5 d5_source d5 50
rd4 d4_source d4 50
rd3 d3_source d3 50
rd2 d2_source d2 50
rd1 d1_source d1 50
rd0 d0_source d0 50

xa vdd 0 vsens vref vstart clk az1 az2 ph_sens ph_gnd d7 d6 d5 d4 d3 d2 d1 d0 ramp_rst wide latch_en cmp armox_analog

.save v(xa.xfront.vx) v(xa.xfront.plate) v(xa.ramp) v(xa.out1) v(xa.out2) v(xa.vcm_latch) v(cmp) v(clk) v(xa.vcm)
.tran 20n 116u

.control
run
wrdata fixture.dat v(xa.xfront.vx) v(xa.xfront.plate) v(xa.ramp) v(xa.out1) v(xa.out2) v(xa.vcm_latch) v(cmp) v(clk) v(xa.vcm)
echo "fixture: done"
.endc
.end
