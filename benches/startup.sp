* armox bias start-up

.param t_ramp=1e-6
.csparam t_ramp={t_ramp}
.csparam t_stop={t_ramp+40u}

* rail ramps from 0, references already up
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vref vref_src 0 {vref}
rref vref_src vref 1k

* bias, consumers of ib1 and ib2 stood in by PMOS diodes with meters
xbias vdd 0 vref ib1 ib2 ib3 vcm armox_bias
vm1 vdd d1 0
vm2 vdd d2 0
xd1 ib1 ib1 d1 d1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xd2 ib2 ib2 d2 d2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* converter on ib3, its output into a PMOS diode standing in for the ramp's input
xvi vdd 0 vref ib3 iin armox_vi
xd3 iin iin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98

.save i(vm2) v(vdd)

* ib2 is a 1:1 copy of the beta multiplier's branch current
.control
let step = t_ramp/200
if step > 100n
  let step = 100n
end
tran $&step $&t_stop
let ib = i(vm2)
let final = ib[length(ib)-1]
let outside = abs(ib - final) gt 0.02*abs(final)
let t_last = vecmax(outside*time)
let t_95 = 0.95*t_ramp
let settle = t_last - t_95
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6
let bias_ua = final*1e6
echo "settle_us = $&settle_us"
echo "bias_ua = $&bias_ua"
.endc

.end
