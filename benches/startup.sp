armox bias start-up: the whole channel on a rail ramp of t_ramp

* The channel is held as the logic holds it in reset: both preamplifiers in AZ,
* the sensor on C_S, the DAC at 0 and the ramp in reset, each control tied to
* the rising rail. The beta multiplier's current is the drain current of its
* NMOS diode (xn1).

.param t_ramp=1e-6
.csparam t_ramp={t_ramp}
.csparam t_stop={t_ramp+40u}

.include ../spice/armox_analog.spice

* rail ramps from 0, the references are already up
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref_source vref_source 0 {vref}
rref vref_source vref 100
vstart_source vstart_source 0 {vstart}
rstart vstart_source vstart 1k

* sensor at the 0.35 V baseline
vsens_supply vsens_supply 0 {vsens}
rsensor vsens_supply vsens 41.43k
rload vsens 0 10k

xa vdd 0 vsens vref vstart 0 vdd vdd vdd 0 0 0 0 0 0 0 0 0 vdd 0 0 cmp armox_analog

.save v(vdd) @m.xa.xbias.xn1.msky130_fd_pr__nfet_01v8[id]

.control
let step = t_ramp / 200
if step > 100n
  let step = 100n
end
tran $&step $&t_stop
let ib = @m.xa.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
let final = ib[length(ib) - 1]
let outside = abs(ib - final) gt 0.02 * abs(final)
let t_last = vecmax(outside * time)
let settle = t_last - 0.95 * t_ramp
if settle < 0
  let settle = 0
end
let settle_us = settle * 1e6
let bias_ua = final * 1e6
echo "settle_us = $&settle_us"
echo "bias_ua = $&bias_ua"
.endc
.end
