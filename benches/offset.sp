comparator offset against common mode, ramped both ways

.param period=120n reset=40n

* supplies
vdd vdd_src 0 {vdd}
cdd vdd_src 0 100n
rdd vdd_src vdda 1
vgnd gnd_src 0 0
cgnd gnd_src 0 100n
rgnd gnd_src vss 1
vhalf th 0 {vdd/2}

* clock and enable
vclk clk_src 0 pulse({vdd} 0 {reset} 0.2n 0.2n {period-reset-0.2n} {period})
rclk clk_src clk 50
ven en_src 0 {vdd}
ren en_src en 50

* inputs, each run reshapes the differential sources into a ramp up and down
vcm cm 0 {vref/2}
vdifp inp_src cm pwl(0 0.5m 1 0.5m)
vdifn inn_src cm pwl(0 -0.5m 1 -0.5m)
rinp inp_src inp 50
rinn inn_src inn 50

* comparator and its next stage
xdut inp inn clk en outp outn vdda vss comparator
xready outp outn ready vdda vss ready_detector
cbridge_outp outp vss 2f
cbridge_ready ready vss 2f

.control
set num_threads=1
save clk outp outn ready inp_src inn_src th cm

* decision time at vref/2 and +1 mV, second cycle
tran 1n 240n 0 0.8n
let th = v(th)[0]
let vref = 2*v(cm)[0]
set th = "$&th"
set vref = "$&vref"
meas tran clk_fall when v(clk)=$th fall=1 from=150n to=170n
meas tran ready_rise when v(ready)=$th rise=1 from=160n to=240n
let decide = (ready_rise - clk_fall)*1e9
echo "decide_ns = $&decide"

* the ramp at vref/2 is wide, and each lower common mode ramps across 6 mV either side of the one before
* cpu time follows the clock cycles simulated, so the windows are kept narrow
* steps stay under 1 ns because larger gear steps hold a balanced latch in place (0.8 ns also avoids
* a timestep failure seen with seed 1)
* trip points are read at the clock edge of the deciding cycle, and the falling ramp starts a quarter step
* higher, so that its samples fall between those of the rising ramp and halve the quantization
set center = 0
set worst = 0
foreach div 2 4 8 16 32
  if $div = 2
    let half_width = 12m
    let cycles = 8
  else
    let half_width = 6m
    let cycles = 4
  end
  let period = 120n
  let level = $vref/$div
  let low = ($center - half_width)/2
  let high = ($center + half_width)/2
  let shift = half_width/cycles/4
  let ramp = cycles*period
  let top = period + ramp
  let jump = top + 1n
  let total = top + ramp
  set period = "$&period"
  set top = "$&top"
  set total = "$&total"
  alter @vcm[dc] = $&level
  let high_shift = high + shift
  let low_shift = low + shift
  alter @vdifp[pwl] = [ 0 $&low $&period $&low $&top $&high $&jump $&high_shift $&total $&low_shift ]
  let low = -low
  let high = -high
  let high_shift = -high_shift
  let low_shift = -low_shift
  alter @vdifn[pwl] = [ 0 $&low $&period $&low $&top $&high $&jump $&high_shift $&total $&low_shift ]
  tran 1n $total 0 0.8n
  let dif = v(inp_src) - v(inn_src)
  meas tran up when v(outp)=$th rise=1 from=$period to=$top
  meas tran down when v(outn)=$th rise=1 from=$top to=$total
  let up_edge = floor(up/$period)*$period + 41n
  let down_edge = floor(down/$period)*$period + 41n
  meas tran up_dif find dif at=$&up_edge
  meas tran down_dif find dif at=$&down_edge
  let offset = (up_dif + down_dif)/2*1e3
  echo "offset_cm{$div}_mv = $&offset"
  let center = offset*1e-3
  set center = "$&center"
  if abs(offset) > abs($worst)
    set worst = "$&offset"
  end
end
echo "offset_mv = $worst"
quit
.endc
.end
