* coab noise: vref from 1 Hz to 10 kHz
.include spice/coab.spice
.include bench/pins.spice
.include bench/dc.spice

* ngspice 45 refuses .noise under klu
.option sparse

* the ramp settles the first pass, the dc value serves the operating point
Vsup sup 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})

* a lone rhigh unit at 1 nA, to show that the kit's resistor makes thermal noise in .noise
Irt 0 rtop dc 1n ac 1
XRt rtop 0 0 rhigh w=1u l=19.4u

.control
op
if abs(i(Vs100)) < 10n
  echo "Error: core at zero current"
end
let unit_ohm = v(rtop)/1n
* 300 K stands for every corner, which moves the expected density by 7% at most
let expected = sqrt(4*1.380649e-23*300*unit_ohm)

noise v(rtop) Irt lin 3 10k 30k
let rhigh_noise_ratio = mean(noise1.onoise_spectrum)/op1.expected
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"
if rhigh_noise_ratio < 0.5
  echo "Error: rhigh makes no thermal noise in .noise"
end

* the summary count of 1 keeps each noise source's contribution
noise v(vref) Vsup dec 20 1 10k 1
let vref_uvrms = noise4.onoise_total*1e6
echo "vref_uvrms = $&vref_uvrms"
wrdata noise.dat noise3.onoise_spectrum

* ngspice's sum for each osdi mosfet disagrees with the sources it lists, so
* scripts/noise.tcl adds up the sources themselves
setplot noise4
set filetype=ascii
write noise_sources.raw
.endc
.end
