generator: step generator and five stepped capacitors of one side from empty tanks

.param hold=1.52u first=1.62u cycle=0.2u edge=0.2n
.param period=8u conversions=4
.csparam period={period}
.csparam conversions={conversions}
.csparam end_of_conversion={first+9.5*cycle}
.csparam first={first}

* supplies
vref_source ref_source 0 {vref}
cref_source ref_source 0 100n
rref_route ref_source vref 1
vddd_source ddd_source 0 {vdd}
cddd_source ddd_source 0 100n
rddd_route ddd_source vddd 1
vdda_source dda_source 0 {vdd}
cdda_source dda_source 0 100n
rdda_route dda_source vdda 1

* input ways stay off
vboost boost_source 0 0
rboost boost_source boost 50
vinput input_source 0 {vref/2}
rinput input_source input 1k

* restore as sar_control drives it: high from hold through bit cycle 1, in cycles 3 and 4 and in cycle 6,
* changing as quarter falls at the end of a cycle
vrestore restore_source 0 pwl(
+ 0 0
+ {hold+2*edge} 0 {hold+3*edge} {vdd}
+ {first+0.75*cycle} {vdd} {first+0.75*cycle+edge} 0
+ {first+1.75*cycle} 0 {first+1.75*cycle+edge} {vdd}
+ {first+3.75*cycle} {vdd} {first+3.75*cycle+edge} 0
+ {first+4.75*cycle} 0 {first+4.75*cycle+edge} {vdd}
+ {first+5.75*cycle} {vdd} {first+5.75*cycle+edge} 0
+ {period} 0) r=0
rrestore restore_source restore 50

* way enables of the capacitor stepped in bit cycle k
.subckt steps en_ref en_3q en_half en_1q_n en_low_n k=1
.param start={first+(k-1)*cycle}
vref_way ref_source 0 pulse(0 {vdd} {hold} {edge} {edge} {start-hold-edge} {period})
v3q_way q3_source 0 pulse(0 {vdd} {start} {edge} {edge} {cycle/4-edge} {period})
vhalf_way half_source 0 pulse(0 {vdd} {start+cycle/4} {edge} {edge} {cycle/4-edge} {period})
v1q_way q1_source 0 pulse({vdd} 0 {start+cycle/2} {edge} {edge} {cycle/4-edge} {period})
vlow_way low_source 0 pulse({vdd} 0 {start+0.75*cycle} {edge} {edge} {period-start-0.75*cycle-2*edge} {period})
rref_way ref_source en_ref 50
r3q_way q3_source en_3q 50
rhalf_way half_source en_half 50
r1q_way q1_source en_1q_n 50
rlow_way low_source en_low_n 50
.ends steps

* stepped capacitors as series equivalents, w*(512-w)/512 units of 100 fF
x256 bot256 input vref v3q vhalf v1q boost ref256 q3_256 half256 q1n256 lown256 vddd 0 bottom_switch5 weight=256
x128 bot128 input vref v3q vhalf v1q boost ref128 q3_128 half128 q1n128 lown128 vddd 0 bottom_switch5 weight=128
x64 bot64 input vref v3q vhalf v1q boost ref64 q3_64 half64 q1n64 lown64 vddd 0 bottom_switch5 weight=64
x32 bot32 input vref v3q vhalf v1q boost ref32 q3_32 half32 q1n32 lown32 vddd 0 bottom_switch5 weight=32
x16 bot16 input vref v3q vhalf v1q boost ref16 q3_16 half16 q1n16 lown16 vddd 0 bottom_switch5 weight=16
xsteps256 ref256 q3_256 half256 q1n256 lown256 steps k=1
xsteps128 ref128 q3_128 half128 q1n128 lown128 steps k=2
xsteps64 ref64 q3_64 half64 q1n64 lown64 steps k=3
xsteps32 ref32 q3_32 half32 q1n32 lown32 steps k=4
xsteps16 ref16 q3_16 half16 q1n16 lown16 steps k=5
xcap256 0 bot256 cap_cmim w=92.32u l=92.32u
xcap128 0 bot128 cap_cmim w=79.95u l=79.95u
xcap64 0 bot64 cap_cmim w=61.05u l=61.05u
xcap32 0 bot32 cap_cmim w=44.67u l=44.67u
xcap16 0 bot16 cap_cmim w=32.09u l=32.09u

* generator and decoupling
xgenerator vref v3q vhalf v1q restore vddd 0 step_generator
xdecap vref vdda vddd 0 ref_decap

* empty tanks
.ic v(v3q)=0 v(vhalf)=0 v(v1q)=0

* every node, for the stress figures of benches/post_stress.py
.save all

.control
set num_threads=1
let stop_time = conversions*period
tran 1n $&stop_time 0 5n

* waveforms for benches/post_stress.py
set wr_singlescale
set wr_vecnames
wrdata stress.dat all

* tap errors at the end of every conversion, as ready falls after the tenth decision
* a measure that fails leaves its vector undefined, so the next let stops the run
let n = 1
let settled = 0
let worst = 100
let e3 = 100
let eh = 100
let e1 = 100
while n le conversions
  let at_time = (n-1)*period + end_of_conversion
  unlet ref_level q3_level half_level q1_level
  meas tran ref_level find v(vref) at=$&at_time
  meas tran q3_level find v(v3q) at=$&at_time
  meas tran half_level find v(vhalf) at=$&at_time
  meas tran q1_level find v(v1q) at=$&at_time
  let e3 = 100*abs(q3_level/(0.75*ref_level) - 1)
  let eh = 100*abs(half_level/(0.5*ref_level) - 1)
  let e1 = 100*abs(q1_level/(0.25*ref_level) - 1)
  let worst = e3
  if eh gt worst
    let worst = eh
  end
  if e1 gt worst
    let worst = e1
  end
  echo "conversion $&n: v3q $&e3 % vhalf $&eh % v1q $&e1 %"
  if worst lt 1
    if settled eq 0
      let settled = n
    end
  else
    let settled = 0
  end
  let n = n + 1
end
echo "level_error_pct = $&worst"
echo "v3q_error_pct = $&e3"
echo "vhalf_error_pct = $&eh"
echo "v1q_error_pct = $&e1"
echo "conversions_to_1pct = $&settled"

* largest excursion of each tap from its level during the conversions after the tanks settled,
* signed, with the taps read against vref at the same instant
* with no settled conversion before the last, no_settled_conversion is undefined and the run stops
let q3_relative = v(v3q)/(0.75*v(vref)) - 1
let half_relative = v(vhalf)/(0.5*v(vref)) - 1
let q1_relative = v(v1q)/(0.25*v(vref)) - 1
if settled eq 0
  let settled = conversions
end
if settled ge conversions
  echo "no conversion after the tanks settled"
  let stop_run = no_settled_conversion
else
  let q3_excursion = 0
  let half_excursion = 0
  let q1_excursion = 0
  let n = settled + 1
  while n le conversions
    let from_time = (n-1)*period + first
    let to_time = (n-1)*period + end_of_conversion
    unlet q3_high q3_low half_high half_low q1_high q1_low
    meas tran q3_high max q3_relative from=$&from_time to=$&to_time
    meas tran q3_low min q3_relative from=$&from_time to=$&to_time
    meas tran half_high max half_relative from=$&from_time to=$&to_time
    meas tran half_low min half_relative from=$&from_time to=$&to_time
    meas tran q1_high max q1_relative from=$&from_time to=$&to_time
    meas tran q1_low min q1_relative from=$&from_time to=$&to_time
    if abs(q3_high) gt abs(q3_excursion)
      let q3_excursion = q3_high
    end
    if abs(q3_low) gt abs(q3_excursion)
      let q3_excursion = q3_low
    end
    if abs(half_high) gt abs(half_excursion)
      let half_excursion = half_high
    end
    if abs(half_low) gt abs(half_excursion)
      let half_excursion = half_low
    end
    if abs(q1_high) gt abs(q1_excursion)
      let q1_excursion = q1_high
    end
    if abs(q1_low) gt abs(q1_excursion)
      let q1_excursion = q1_low
    end
    let n = n + 1
  end
  let v3q_excursion_pct = 100*q3_excursion
  let vhalf_excursion_pct = 100*half_excursion
  let v1q_excursion_pct = 100*q1_excursion
  echo "v3q_excursion_pct = $&v3q_excursion_pct"
  echo "vhalf_excursion_pct = $&vhalf_excursion_pct"
  echo "v1q_excursion_pct = $&v1q_excursion_pct"
end

* droop over the idle time before the next sample
let at_time = conversions*period - 2n
unlet ref_level q3_level half_level q1_level
meas tran ref_level find v(vref) at=$&at_time
meas tran q3_level find v(v3q) at=$&at_time
meas tran half_level find v(vhalf) at=$&at_time
meas tran q1_level find v(v1q) at=$&at_time
let idle_error_pct = 100*abs(q3_level/(0.75*ref_level) - 1)
if 100*abs(half_level/(0.5*ref_level) - 1) gt idle_error_pct
  let idle_error_pct = 100*abs(half_level/(0.5*ref_level) - 1)
end
if 100*abs(q1_level/(0.25*ref_level) - 1) gt idle_error_pct
  let idle_error_pct = 100*abs(q1_level/(0.25*ref_level) - 1)
end
echo "idle_error_pct = $&idle_error_pct"

* energy over the last conversion
let from_time = (conversions-1)*period
let to_time = conversions*period
let ref_power = -v(ref_source)*i(vref_source)
let ddd_power = -v(ddd_source)*i(vddd_source)
meas tran ref_energy integ ref_power from=$&from_time to=$&to_time
meas tran ddd_energy integ ddd_power from=$&from_time to=$&to_time
let vref_pj = ref_energy*1e12
let vddd_pj = ddd_energy*1e12
echo "vref_pj = $&vref_pj"
echo "vddd_pj = $&vddd_pj"
quit
.endc
.end
