midstep-sar model bench, idle currents of the arrays and bottom switches with the generator
* written by benches/gen_model_decks.py, do not edit
.include $ROOT/ip/dac_side.spice

vvref vref 0 {vref}
vvddd vddd 0 {vdd}
vin in 0 {vref/2}
vboost boost 0 0

* code 1010101010, each switched capacitor on its low way and the others on vref
rtopp topp 0 1g
xdacp topp in boost vref v3q vhalf v1q vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd 0 vddd 0 vddd 0 vddd 0 vddd vddd dac_side
rtopn topn 0 1g
xdacn topn in boost vref v3q vhalf v1q vddd 0 0 vddd 0 vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd dac_side

* started with uic and left in phase b at once, the generator's gates stay off their working
* levels and its vref current reads ten times that of the whole ADC between conversions, so
* restore pulses 6 times first
vrestore restore 0 pwl(0 0 2.0000e-08 0 2.0200e-08 {vdd} 1.2000e-07 {vdd} 1.2020e-07 0 2.2000e-07 0 2.2020e-07 {vdd} 3.2000e-07 {vdd} 3.2020e-07 0 4.2000e-07 0 4.2020e-07 {vdd} 5.2000e-07 {vdd} 5.2020e-07 0 6.2000e-07 0 6.2020e-07 {vdd} 7.2000e-07 {vdd} 7.2020e-07 0 8.2000e-07 0 8.2020e-07 {vdd} 9.2000e-07 {vdd} 9.2020e-07 0 1.0200e-06 0 1.0202e-06 {vdd} 1.1200e-06 {vdd} 1.1202e-06 0)
xgen vref v3q vhalf v1q restore vddd 0 step_generator
.ic v(v3q)={0.75*vref} v(vhalf)={0.5*vref} v(v1q)={0.25*vref}
+ v(xgen.fly1_top)={0.5*vref} v(xgen.fly1_bottom)=0
+ v(xgen.fly2_top)={0.5*vref} v(xgen.fly2_bottom)={0.25*vref}
+ v(xgen.fly3_top)={vref} v(xgen.fly3_bottom)={0.75*vref}

.control
set num_threads=1
tran 1n 2.1200e-06 uic
meas tran current_vddd avg i(vvddd) from=1.6200e-06 to=2.1200e-06
let nanoamps = -current_vddd*1e9
echo "idle_vddd_na = $&nanoamps"
meas tran current_vref avg i(vvref) from=1.6200e-06 to=2.1200e-06
let nanoamps = -current_vref*1e9
echo "idle_vref_na = $&nanoamps"
quit
.endc
.end
