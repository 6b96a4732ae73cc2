* armox V-to-I loop gain

* rail and reference
vdd vdd 0 {vdd}
vref vref_src 0 dc {vref} ac 1
rref vref_src vref 1k

* bias, consumers of ib1 and ib2 stood in by PMOS diodes
xbias vdd 0 vref ib1 ib2 ib3 vcm armox_bias
xd1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xd2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* converter loaded by the ramp's input, ramp held in reset
xvi vdd 0 vref ib3 iin armox_vi
xramp vdd 0 iin vstart rst 0 ramp armox_ramp
vstart vstart_src 0 {vstart}
rstart vstart_src vstart 1k
vrst rst 0 {vdd}

* The series injection at the pair's feedback input is applied as its negative at the
* pair's other input (vref). With the pair's differential gain H = v(fb)/v(vref) is then
* T/(1+T), so the loop gain broken at that input is T = H/(1-H).
* run the loop at its operating point
.control
save v(vref) v(xvi.fb)
op
ac dec 40 10 1g
let h = v(xvi.fb)/v(vref)
let t = h/(1-h)
let tmag = mag(t)
let tph = 180/pi*cph(t)

* find the crossover and the phase margin
let pm = 0
let k = 0
let n = length(tmag)
while k < n - 1
  if tmag[k] >= 1 and tmag[k+1] < 1
    let pm = 180 + tph[k] + (tph[k+1] - tph[k])*(1 - tmag[k])/(tmag[k+1] - tmag[k])
    break
  end
  let k = k + 1
end
let dc_db = db(tmag[0])
let f = frequency
let fc = real(f[k])
echo "loop gain at dc $&dc_db dB, crossover near $&fc Hz"
echo "vi_pm_deg = $&pm"
.endc

.end
