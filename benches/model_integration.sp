midstep-sar model bench, comparator integration time from clk falling until a drain of the input pair reaches vdd/3

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdda 1
cvdd vdd_src 0 100n
vvss vss 0 0

* clock through 50 ohm, enable
vclk clk_src 0 pulse({vdd} 0 30n 0.2n 0.2n 69.6n 100n)
rclk clk_src clk 50
ven en 0 {vdd}

* vref/2 common mode, 1 mV above it on inp
vinp inp_src 0 {vref/2+0.5m}
vinn inn_src 0 {vref/2-0.5m}
rinp inp_src inp 50
rinn inn_src inn 50

* comparator and its next stage
xdut inp inn clk en outp outn vdda vss comparator
xready outp outn ready vdda vss ready_detector
cbridge_outp outp vss 2f
cbridge_ready ready vss 2f

.control
set num_threads=1
option vntol=1e-7 abstol=1e-13 chgtol=1e-16
tran 0.1n 300n 0 0.1n
let half = v(vdd_src)[0]/2
let third = v(vdd_src)[0]/3
meas tran clk_fall when v(clk)=$&half fall=2
meas tran drain_rise when v(xdut.drain_p)=$&third rise=2
let integrate = (drain_rise - clk_fall)*1e9
echo "integration_ns = $&integrate"
quit
.endc
.end
