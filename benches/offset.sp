comparator offset against common mode, found by a servo on the differential input

.param period=100n reset=30n
.param first={period}
.param resolution=0.25m
.param top_halvings=6 low_halvings=4
.param top_cycles={top_halvings+2} low_cycles={low_halvings+2}
.param lower={first+top_cycles*period}
.csparam period={period}
.csparam first={first}
.csparam resolution={resolution}
.csparam top_halvings={top_halvings}
.csparam low_halvings={low_halvings}
.csparam top_cycles={top_cycles}
.csparam low_cycles={low_cycles}
.csparam lower={lower}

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

* common mode, vref/2 for a cycle from the operating point and eight servo cycles, then vref/4 down
* to vref/32 for six cycles each
* each level changes 5 ns into a reset phase, after the last servo step of the level before
.param t4={lower+5n} t8={lower+low_cycles*period+5n}
.param t16={lower+2*low_cycles*period+5n} t32={lower+3*low_cycles*period+5n}
vcm cm 0 pwl(0 {vref/2} {t4} {vref/2} {t4+1n} {vref/4} {t8} {vref/4} {t8+1n} {vref/8}
+ {t16} {vref/8} {t16+1n} {vref/16} {t32} {vref/16} {t32+1n} {vref/32})

* servo
* after each decision a 2 ns strobe, 8 ns before the reset, moves the differential input one step
* towards the trip point, so the comparator sees a step of charge and never a ramp
* the step halves down to 0.25 mV and is repeated once, from 16 mV at vref/2 and from 4 mV at the
* lower levels, which start from the result of the level before
* a level whose trip point lies more than twice its first step away ends with every step in one
* direction, so the figures below fail it rather than report the end of its range
vstrobe strobe 0 pulse(0 1 {first+period-10n} 0.2n 0.2n 1.8n {period})
bstep step 0 v=(time < {first}) ? 0 :
+ (time < {lower}) ? {resolution}*pow(2, {top_halvings} - min(floor((time-{first})/{period}), {top_halvings})) :
+ {resolution}*pow(2, {low_halvings} - min(floor((time-{lower})/{period})
+ - {low_cycles}*floor((time-{lower})/({low_cycles}*{period})), {low_halvings}))
bservo 0 servo i=1p*v(step)*v(strobe)/2n*(v(outn) - v(outp))/{vdd}
cservo servo 0 1p
rservo servo start 1t
vstart start 0 1m

* inputs through 50 ohm, 1 mV above the common mode on inp for the decision time
bdifp inp_src 0 v=v(cm) + v(servo)/2
bdifn inn_src 0 v=v(cm) - v(servo)/2
rinp inp_src inp 50
rinn inn_src inn 50

* comparator and its next stage
xdut inp inn clk en outp outn vdda vss comparator
xready outp outn ready vdda vss ready_detector
cbridge_outp outp vss 2f
cbridge_ready ready vss 2f

.control
set num_threads=1
save clk ready servo th

* steps stay under 1 ns because larger gear steps hold a balanced latch in place
* the tighter tolerances stop rare timestep failures at a decision, where the latch runs on well under 1 uA
* chgtol below its 1e-14 default stops the rest, at seeds whose offset leaves the latch balanced at a decision
option vntol=1e-7 abstol=1e-13 chgtol=1e-16
let stop = lower + 4*low_cycles*period
tran 1n $&stop 0 0.8n
let th = v(th)[0]
set th = "$&th"

* decision time at vref/2 and +1 mV, in the first servo cycle, whose step comes after the decision
meas tran clk_fall when v(clk)=$th fall=1 from=120n to=140n
meas tran ready_rise when v(ready)=$th rise=1 from=130n to=200n
let decide = (ready_rise - clk_fall)*1e9
echo "decide_ns = $&decide"

* an aborted transient would leave older values in the measures below
let finish = time[length(time) - 1]
if finish < stop - 10n
  quit
end

* the trip point lies between the input of the last cycle of a level and the input it leaves behind
* a reversed step shortens a level's travel by twice the resolution, so a travel within 1.5 times the
* resolution of the range means that every step went one way, and the run stops without offset_mv
let begin = first
let cycles = top_cycles
let halvings = top_halvings
set worst = 0
foreach div 2 4 8 16 32
  let range = 2*resolution*2^halvings
  let last = begin + (cycles - 1)*period
  let held = last + period/2
  let left = last + period - 4n
  let entry = begin + period/2
  meas tran opening find v(servo) at=$&entry
  meas tran before find v(servo) at=$&held
  meas tran after find v(servo) at=$&left
  let travel = abs(after - opening)
  if travel > range - 1.5*resolution
    let travel_mv = travel*1e3
    echo "servo range exceeded at vref/$div, travel $&travel_mv mV"
    quit
  end
  let offset = (before + after)/2*1e3
  echo "offset_cm{$div}_mv = $&offset"
  if abs(offset) > abs($worst)
    set worst = "$&offset"
  end
  let begin = begin + cycles*period
  let cycles = low_cycles
  let halvings = low_halvings
end
echo "offset_mv = $worst"
quit
.endc
.end
