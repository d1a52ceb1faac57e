self-timed loop of comparator, ready detector and delay line

* supplies
vdd vdd_src 0 {vdd}
cdd vdd_src 0 100n
rdd vdd_src vdda 1
vgnd gnd_src 0 0
cgnd gnd_src 0 100n
rgnd gnd_src vss 1
vhalf th 0 {vdd/2}

* run from the logic, also the comparator enable
vrun run_src 0 pulse(0 {vdd} 100n 0.2n 0.2n 1 2)
rrun run_src run 50

* fixed input, 1 mV above the common mode on inp
vcm cm 0 {vref/2}
vdifp inp_src cm 0.5m
vdifn inn_src cm -0.5m
rinp inp_src inp 50
rinn inn_src inn 50

* loop
xcomparator inp inn clk run outp outn vdda vss comparator
xready outp outn ready vdda vss ready_detector
xdelay ready run quarter clk vdda vss delay_line

* logic bridge inputs
cbridge_outp outp vss 2f
cbridge_ready ready vss 2f
cbridge_quarter quarter vss 2f

.control
set num_threads=1
save run ready quarter clk th cm vdd#branch
set suffix = ""
foreach div 2 20
  if $div = 20
    let level = v(cm)[0]*2/20
    alter @vcm[dc] = $&level
    set suffix = "_low"
  end
  tran 1n 1.2u 0 0.8n
  let th = v(th)[0]
  set th = "$&th"

  * first decision
  meas tran run_rise when v(run)=$th rise=1
  meas tran ready_first when v(ready)=$th rise=1
  let first = (ready_first - run_rise)*1e9
  echo "first_decision{$suffix}_ns = $&first"

  * one whole bit cycle, from the second decision to the third
  meas tran ready_rise when v(ready)=$th rise=2
  meas tran quarter_rise when v(quarter)=$th rise=1 from=$&ready_rise
  meas tran ready_fall when v(ready)=$th fall=1 from=$&quarter_rise
  meas tran quarter_fall when v(quarter)=$th fall=1 from=$&ready_fall
  meas tran ready_next when v(ready)=$th rise=1 from=$&quarter_fall
  meas tran clk_rise when v(clk)=$th rise=1 from=$&ready_rise
  meas tran clk_fall when v(clk)=$th fall=1 from=$&ready_fall
  meas tran supply avg vdd#branch from=$&ready_rise to=$&ready_next

  let cycle = (ready_next - ready_rise)*1e9
  let phases = vector(4)
  let phases[0] = quarter_rise - ready_rise
  let phases[1] = ready_fall - quarter_rise
  let phases[2] = quarter_fall - ready_fall
  let phases[3] = ready_next - quarter_fall
  let shortest = minimum(phases)*1e9
  let delay = (clk_rise - ready_rise + clk_fall - ready_fall)/2*1e9
  let current = -supply*1e6
  let energy = current*cycle*th*2*1e-3
  echo "bit_cycle{$suffix}_ns = $&cycle"
  echo "quarter{$suffix}_ns = $&shortest"
  echo "delay{$suffix}_ns = $&delay"
  echo "supply{$suffix}_ua = $&current"
  echo "cycle_energy{$suffix}_pj = $&energy"
end
quit
.endc
.end
