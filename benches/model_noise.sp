midstep-sar model bench, comparator noise in evaluation with its drains held along their ramp

* each drain is held by a source whose current a noiseless unit transresistance turns into the
* output, so onoise is the differential drain current noise (A/sqrt(Hz)) and inoise the
* input-referred density (V/sqrt(Hz))
.param divider=2
.csparam divider={divider}
.csparam vdd={vdd}

vvdd vdda 0 {vdd}
vvss vss 0 0
vclk clk 0 0
ven en 0 {vdd}
vcm cm 0 {vref/divider}
vin inp cm dc 0 ac 1
vinn inn cm 0
xdut inp inn clk en outp outn vdda vss comparator
vhold_p xdut.drain_p 0 {vdd/3}
vhold_n xdut.drain_n 0 {vdd/3}
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1
cout_p outp vss 2f
cout_n outn vss 2f

.control
set num_threads=1
* drains at the middle of four equal parts of their ramp from vss to vdd/3
let point = 0
foreach fraction 0.125 0.375 0.625 0.875
  let level = $fraction*vdd/3
  alter vhold_p dc = $&level
  alter vhold_n dc = $&level
  noise v(sense_p, sense_n) vin dec 20 10 10g
  let spectrum = 2*point + 1
  setplot noise{$&spectrum}
  wrdata noise_cm{$&divider}_in{$&point}.dat inoise_spectrum
  wrdata noise_cm{$&divider}_out{$&point}.dat onoise_spectrum
  let point = point + 1
end
quit
.endc
.end
