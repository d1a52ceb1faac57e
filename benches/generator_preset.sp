generator_preset: step generator with its tanks preset near their levels, two conversions of five stepped capacitors
.include $ROOT/ip/bottom_switch5.spice
.include $ROOT/ip/ref_decap.spice

.param hold=1.52u first=1.62u cycle=0.2u edge=0.2n
.param period=8u conversions=2
.csparam conversions={conversions}
.csparam period={period}
.csparam end_of_conversion={first+9.5*cycle}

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

* tanks preset 2% below their levels
.ic v(v3q)={0.98*0.75*vref} v(vhalf)={0.98*0.5*vref} v(v1q)={0.98*0.25*vref}

.save v(vref) v(v3q) v(vhalf) v(v1q)

.control
set num_threads=1
let stop_time = conversions*period
tran 1n $&stop_time 0 5n

* tap errors as ready falls after the tenth decision of the last conversion
let at_time = (conversions-1)*period + end_of_conversion
meas tran ref_level find v(vref) at=$&at_time
meas tran q3_level find v(v3q) at=$&at_time
meas tran half_level find v(vhalf) at=$&at_time
meas tran q1_level find v(v1q) at=$&at_time
let v3q_error_pct = 100*abs(q3_level/(0.75*ref_level) - 1)
let vhalf_error_pct = 100*abs(half_level/(0.5*ref_level) - 1)
let v1q_error_pct = 100*abs(q1_level/(0.25*ref_level) - 1)
let tap_error_pct = v3q_error_pct
if vhalf_error_pct gt tap_error_pct
  let tap_error_pct = vhalf_error_pct
end
if v1q_error_pct gt tap_error_pct
  let tap_error_pct = v1q_error_pct
end
echo "v3q_error_pct = $&v3q_error_pct"
echo "vhalf_error_pct = $&vhalf_error_pct"
echo "v1q_error_pct = $&v1q_error_pct"
echo "tap_error_pct = $&tap_error_pct"
quit
.endc
.end
