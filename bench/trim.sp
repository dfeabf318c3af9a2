* coab trim: vref at all 64 codes
.include spice/coab.spice
.include bench/pins.spice
.include bench/dc.spice

* the ramp settles the first pass, the dc value serves the operating point
Vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})

.control
let code = 0
while code < 64
  alter Et0 gain = code - 2*floor(code/2)
  alter Et1 gain = floor(code/2) - 2*floor(code/4)
  alter Et2 gain = floor(code/4) - 2*floor(code/8)
  alter Et3 gain = floor(code/8) - 2*floor(code/16)
  alter Et4 gain = floor(code/16) - 2*floor(code/32)
  alter Et5 gain = floor(code/32) - 2*floor(code/64)
  op
  if abs(i(Vs100)) < 10n
    echo "Error: core at zero current at code $&code"
  end
  echo "$&code $&v(vref)" >> trim.dat
  let code = code + 1
end
let core_na = abs(i(Vs100))*1e9
echo "core_na = $&core_na"
.endc
.end
