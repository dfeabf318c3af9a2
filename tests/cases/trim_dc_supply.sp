* coab trim: vref at all 64 codes, stepped through in one transient
.include spice/coab.spice
.param tstart=1.5m
.param tcode=40u

* binary counter on the trim pins, 100 ns edges through 10 kohm
Vt0 td0 0 pulse(0 {vdd} {tstart+tcode} 100n 100n {tcode-100n} {2*tcode})
Vt1 td1 0 pulse(0 {vdd} {tstart+2*tcode} 100n 100n {2*tcode-100n} {4*tcode})
Vt2 td2 0 pulse(0 {vdd} {tstart+4*tcode} 100n 100n {4*tcode-100n} {8*tcode})
Vt3 td3 0 pulse(0 {vdd} {tstart+8*tcode} 100n 100n {8*tcode-100n} {16*tcode})
Vt4 td4 0 pulse(0 {vdd} {tstart+16*tcode} 100n 100n {16*tcode-100n} {32*tcode})
Vt5 td5 0 pulse(0 {vdd} {tstart+32*tcode} 100n 100n {32*tcode-100n} {64*tcode})
Rt0 td0 trim0 10k
Rt1 td1 trim1 10k
Rt2 td2 trim2 10k
Rt3 td3 trim3 10k
Rt4 td4 trim4 10k
Rt5 td5 trim5 10k

Vsup sup 0 {vdd}
.include bench/dc.spice
.tran 1u {tstart+64*tcode} 0 1u

.control
save v(vref) i(Vs100)
run
meas tran core avg i(Vs100) from=1.4m to=1.5m
let core_na = abs(core)*1e9
echo "core_na = $&core_na"
if core_na < 10
  echo "Error: core current $&core_na nA, the core has not started"
end

* vref 1 us before the end of each code, on a 1 us grid, written as microvolts
* above 1 V because echo keeps six digits, which would round a volt to 10 uV
linearize v(vref) i(Vs100)

* least core current over the 64 codes, so that no code is read from a dead core
let stepping = abs(i(Vs100)[1500,1500 + 64*40 - 1])
let core_least_na = vecmin(stepping)*1e9
echo "core_least_na = $&core_least_na"
if core_least_na < 10
  echo "Error: core current fell to $&core_least_na nA while the codes stepped"
end

let code = 0
while code < 64
  let index = 1500 + (code + 1)*40 - 1
  let offset_uv = (v(vref)[index] - 1)*1e6
  echo "$&code $&offset_uv" >> trim.dat
  let code = code + 1
end
.endc
.end
