midstep-sar model bench, idle currents of the arrays and bottom switches with ideal taps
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

vtap_3q v3q 0 {0.75*vref}
vtap_half vhalf 0 {0.5*vref}
vtap_1q v1q 0 {0.25*vref}

.control
set num_threads=1
tran 1n 1.0000e-06 uic
meas tran current_vddd avg i(vvddd) from=5.0000e-07 to=1.0000e-06
let nanoamps = -current_vddd*1e9
echo "taps_vddd_na = $&nanoamps"
meas tran current_vref avg i(vvref) from=5.0000e-07 to=1.0000e-06
let nanoamps = -current_vref*1e9
echo "taps_vref_na = $&nanoamps"
meas tran current_v3q avg i(vtap_3q) from=5.0000e-07 to=1.0000e-06
let nanoamps = -current_v3q*1e9
echo "taps_v3q_na = $&nanoamps"
meas tran current_vhalf avg i(vtap_half) from=5.0000e-07 to=1.0000e-06
let nanoamps = -current_vhalf*1e9
echo "taps_vhalf_na = $&nanoamps"
meas tran current_v1q avg i(vtap_1q) from=5.0000e-07 to=1.0000e-06
let nanoamps = -current_v1q*1e9
echo "taps_v1q_na = $&nanoamps"
quit
.endc
.end
