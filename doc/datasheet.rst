midstep-sar datasheet
=====================

midstep-sar is a 10-bit differential SAR ADC hard macro in IHP SG13G2. It samples both inputs on the
bottom plates of two 512-unit capacitor arrays and resolves by monotonic switching, so each decision after
the first discharges one capacitor of the side whose top plate is higher. The five largest capacitors of
a side are discharged in four steps through the taps v3q, vhalf and v1q of an on-chip two-stage
switched-capacitor generator, which returns the charge that the arrays hand to the taps to the
reference. The loop is self-timed by a comparator-ready detector and a current-starved delay line, and a
SystemVerilog control block holds the SAR register and the per-capacitor step sequencers.

Every figure below was simulated in ngspice on transistors, except the SNDR and the model's energy,
which come from the Python model with its parameters from block runs at the same corner. The comparator and the step generator with
its seven capacitor arrays are drawn, and every bench of the whole ADC, the offset, loop and generator
benches simulate their extracted netlists (capacitance only). The sampling switch, the arrays, the bottom
switches, the ready detector, the delay line and the reference decoupling are schematics with estimated
wire loads. A figure of a bench that includes one of those is marked "schematic" by the sign-off command,
though its comparator and generator are the extracted ones. Each figure names the run that printed it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - comparator, ready detector, delay line and sampling switch, 1.08 to 1.32 V
   * - vddd
     - supply
     - control logic, bottom-switch drivers and generator drivers, same rail as vdda
   * - vref
     - supply
     - 1.0 V reference, feeding the arrays and the generator
   * - vss
     - ground
     - common ground
   * - inp, inn
     - analog in
     - each 0 to vref around a common mode of vref/2. Every figure was simulated at a common mode of
       exactly vref/2. A common mode 50 mV above vref/2 takes the last decisions below vss, where the
       comparator's offset moves, and fails resolve at typ, slow and fast.
   * - sample
     - in
     - sampling clock, high to track, 8 us period with 1.5 us high
   * - rst_n
     - in
     - asynchronous reset of the control logic, low at power-up
   * - one_step
     - in
     - static, high forces one-step discharge (energy baseline only)
   * - code[9:0]
     - out
     - offset-binary result, stable before eoc rises
   * - eoc
     - out
     - rises about D after the code is latched, falls as sample rises

The code is floor(512 (vinp - vinn) / vref + 512), limited to 0 and 1023. A register clocked by the rising
edge of eoc captures a settled code, because the code is latched as ready rises at the tenth decision and
eoc rises only as ready falls again.

Every bench drives the pins with the timing below, and the limits are the slowest and fastest of the
three corners in the Characteristics table, with the runs named there.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - sample period
     - 8
     -
     -
     - us
   * - sample high (tracking), as simulated
     - 1.5
     -
     -
     - us
   * - sample falling to eoc rising (conversion time)
     -
     - 2.04
     - 3.06
     - us
   * - code settled before eoc rises
     - 79
     - 97
     -
     - ns
   * - eoc rising to the next sample rising
     - 3.45
     - 4.47
     -
     - us
   * - rst_n low after the supplies are up, released before the first rising sample, as simulated
     - 0.3
     -
     -
     - us

eoc falls as sample rises, and the code holds until the tenth decision of the next conversion. one_step
must stay still from sample falling to eoc rising.

Operation
---------

While sample is high, the top plates are held at vss and every bottom plate follows its input through its
own NMOS input way, whose gate sits on a bootstrapped bus at the input plus about 1.07 V. As sample
falls, the top-plate switches open first, which fixes the sampled charge, the boost buses fall next, and
hold reaches vdda/2 2.3 ns after sample at typ, more than 1.3 ns after both buses are below 0.1 V at
every corner (see Nodes against the rails). The logic then connects every bottom plate to vref and raises
run. The first decision comes one delay D after run.

Each bit cycle is ready rising, quarter rising D/2 later, the comparator reset D after ready, ready
falling, quarter falling D/2 later, and the next evaluation D after ready fell. The capacitor that a
decision selects steps from vref to v3q as ready rises, to vhalf as quarter rises, to v1q as ready falls
and to vss as quarter falls. The four smallest capacitors, and every capacitor in one-step mode, go from
vref to vss as ready rises. The generator reconfigures on each edge of restore. In four-step mode restore rises with
hold and changes only as quarter falls at the end of bit cycles 1, 2, 4, 5 and 6, so it is high through
bit cycles 1, 3, 4 and 6 and each phase has a whole bit cycle to settle (six edges a conversion). In
one-step mode it stays low.


Characteristics
---------------

Every row of the specification, with the figure that ``signoff run signoff/midstep_sar.toml`` printed
for it in the clean-clone run of the README, is listed below. "Schematic" means the whole ADC with the
extracted comparator and generator and the other blocks as schematics with estimated wire loads, which
the sign-off command reports as met on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - Source
     - Bench
   * - convert, staircase error from the endpoint line
     - at most 2 LSB
     - 0
     - 0
     - 0.571
     - schematic
     - staircase
   * - finish in time, eoc before the next sample
     - at least 1 us
     - 4.46
     - 3.45
     - 4.87
     - schematic
     - staircase
   * - save energy, four-step against one-step, on the specification's count
     - at least 15 %
     - 22.43
     -
     -
     - schematic
     - energy
   * - save energy, stretch
     - at least 25 %
     - 22.43, missed
     -
     -
     - schematic
     - energy
   * - sip power at 125 kS/s
     - at most 10 uW
     - 4.77
     -
     -
     - schematic
     - energy
   * - match, offset sigma over 40 seeds, largest of five common modes from vref/2 to vref/32
     - at most 6 mV
     - 2.23
     - 2.04
     - 2.88
     - extracted comparator
     - offset
   * - resolve, SNDR at -0.5 dBFS near Nyquist, each offset held at its vref/32 value for the last
       five decisions
     - at least 56 dB
     - 60.61
     - 60.68
     - 59.80
     - model
     - model
   * - resolve, stretch
     - at least 58 dB
     - 60.61
     - 60.68
     - 59.80 printed, fails once the offset below vref/32 is counted
     - model
     - model
   * - agree, model against transistors, worst of three conversions
     - at most 15 %
     - 0.94
     - 4.95
     - 0.92
     - model and schematic
     - model
   * - function, one conversion, typ alone and every corner
     - at most 2 LSB
     - 0
     - 0
     - 1
     - schematic
     - conversion
   * - generator settle from empty tanks
     - at most 1 %
     - 0.359
     - 0.429
     - 0.122
     - extracted generator
     - generator
   * - logic bench failures, logic reset unknown outputs
     - at most 0
     - 0, 0
     -
     -
     - RTL
     - logic
   * - flow routed, setup slack at slow, hold slack at fast
     - at most 0, at least 0 ns, at least 0 ns
     - 0, 0.131, 0.080
     -
     -
     - routed netlist
     - flow

The row match and the model's offset curves stop at vref/32, while the last five decisions of a
conversion lie below it, where the offset is larger (see Model of errors, noise and energy). With that
offset counted, resolve_stretch fails at fast.

The rows of the logic and the flow stand at one corner, because their benches simulate no transistor
corner. The project's own rows (code before eoc, co-simulation order, settling residue, device voltages,
the generator's non-overlap and pulses of the routed netlist) are in the README and in the sections
below.

The typical corner is tt, 1.2 V and 27 C; slow is ss, 1.08 V and -20 C; fast is ff, 1.32 V and 85 C,
each with the kit's matching resistor and capacitor corners, and vref at 1.0 V. Unless its line says
otherwise, a figure was printed by ``signoff run signoff/midstep_sar.toml``, with the bench of its line.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - typ
     - slow
     - fast
     - Unit
     - Bench
   * - Resolution
     -
     - 10
     - 10
     - 10
     - bit
     -
   * - Sample rate
     - sample period 8 us
     - 125
     - 125
     - 125
     - kS/s
     -
   * - Code error, one conversion at codes 700, 300, 512
     - four-step, through 1 kOhm
     - 0
     - 0
     - 1
     - LSB
     - conversion
   * - Code error from the endpoint line, eight levels
     - four-step, through 1 kOhm
     - 0
     - 0
     - 0.571
     - LSB
     - staircase
   * - Conversion time, sample falling to eoc
     - longest of three
     - 2.038
     - 3.056
     - 1.634
     - us
     - conversion
   * - End-of-conversion margin before the next sample
     -
     - 4.46
     - 3.45
     - 4.87
     - us
     - staircase
   * - First decision after run
     - from power-up
     - 108.0
     - 160.4
     - 87.2
     - ns
     - conversion
   * - Code settled before eoc rises
     - last code bit edge to eoc, shortest of three
     - 97.2
     - 144.8
     - 79.1
     - ns
     - conversion
   * - Lowest top-plate voltage
     -
     - -42
     - -31
     - -49
     - mV
     - conversion
   * - Bit cycle
     - comparator loop alone
     - 203.1
     - 305.6
     - 162.4
     - ns
     - loop
   * - Shortest quarter (D/2)
     -
     - 47.6
     - 70.8
     - 37.9
     - ns
     - loop
   * - Comparator offset sigma
     - 40 seeds, largest of five common modes from vref/2 to vref/32 a seed
     - 2.23
     - 2.04
     - 2.88
     - mV
     - offset
   * - Comparator decision time
     - vref/2 common mode, 1 mV, over 40 seeds
     - 12.8 to 15.1
     - 18.8 to 21.1
     - 8.8 to 10.4
     - ns
     - offset
   * - Input way lag
     - 0.1 to 0.9 V input
     - 62.9 to 67.2
     - 71.9 to 81.5
     - 56.5 to 59.8
     - ns
     - sampling
   * - Bootstrap gate drive above the input
     - mid-scale
     - 1.07
     - 0.97
     - 1.14
     - V
     - sampling
   * - Generator tap error at the end of a conversion
     - from empty tanks, worst tap, last of four
     - 0.359
     - 0.429
     - 0.122
     - %
     - generator
   * - Generator tap error before the next sample
     - 4.5 us idle
     - 0.34
     - 0.43
     - 1.44
     - %
     - generator

The loop figures were printed by ``signoff sim signoff/midstep_sar.toml loop --corner CORNER``, which no
row of the configuration uses. The comparator's offset sigma at each common mode, from the same 40 seeds,
is:

.. list-table::
   :header-rows: 1

   * - Common mode
     - vref/2
     - vref/4
     - vref/8
     - vref/16
     - vref/32
   * - typ
     - 1.96
     - 1.97
     - 1.98
     - 2.06
     - 2.17
   * - slow
     - 1.91
     - 1.93
     - 1.94
     - 1.94
     - 1.97
   * - fast
     - 2.15
     - 2.17
     - 2.24
     - 2.48
     - 2.84

The offsets are in mV. The five common modes stop at vref/32. The last five decisions of a conversion,
whose common mode falls to about 0 V, lie below them, where the offset was seen to be larger at fast and
no row measures it. With no mismatch (``signoff sim signoff/midstep_sar.toml offset --corner typ,fast
--samples 0``, on commit fb0af95) the drawn comparator has 0.10 to 0.32 mV of offset at typ and 0.38 to
0.40 mV at fast over the five common modes.

At fast, code 512 converts to 513, here and in the mid-scale bench of the crossings, and four of the
eight staircase levels (64, 192, 320 and 576) read one code high, so the code error at fast is 1 LSB in
one conversion and 0.57 LSB from the staircase's endpoint line, against the rows' 2. The
same benches gave every code exactly on the schematic comparator with the schematic generator. The cause
is not isolated; the drawn comparator's offset at fast and the top switches' leakage at 85 C both push the
codes that way.

The first decision after run at slow misses the plan's budget of 150 ns, because it waits one delay D of
the delay line (about 140 ns at slow) and then the comparator at 0.55 V of common mode. No row depends on
it. The end-of-conversion margin at slow keeps more than 3 us.

Energy and power
----------------

Energy per conversion over the same eight levels in both modes, with the tanks at their working levels,
integrated at the bench sources over whole sample periods. The saving counts what the specification
counts: vref and the whole vddd rail, which holds the bottom-switch and generator drivers and every
instance of the routed control logic with its leakage. The typ column is from ``signoff run
signoff/midstep_sar.toml`` in the clean-clone run of the README, and slow and fast from ``signoff sim
signoff/midstep_sar.toml energy --corner slow`` and ``--corner fast`` on commit 290e75a, which no row
uses outside typ. The logic parts are OpenSTA report_power estimates of the routed netlist with its
extracted parasitics, which the energy bench routes itself through the flow of the Control logic
section. They take the activity of a gate-level run at the bit timing measured in the four-step run of
the same corner and the kit's typical Liberty at every corner, because the kit gives the control logic
no Liberty at the transistor corners here.

.. list-table::
   :header-rows: 1

   * - Part
     - typ
     - slow
     - fast
     - Unit
   * - vref, four-step
     - 16.19
     - 18.35
     - 15.31
     - pJ
   * - vddd transistors (bottom-switch and generator drivers), four-step
     - 1.44
     - 1.10
     - 3.04
     - pJ
   * - control logic, four-step
     - 11.69
     - 11.68
     - 11.69
     - pJ
   * - counted, four-step
     - 29.32
     - 31.13
     - 30.04
     - pJ
   * - vref, one-step
     - 27.13
     - 29.70
     - 25.31
     - pJ
   * - vddd transistors, one-step
     - 0.20
     - 0.13
     - 1.33
     - pJ
   * - control logic, one-step
     - 10.46
     - 10.45
     - 10.46
     - pJ
   * - counted, one-step
     - 37.79
     - 40.29
     - 37.10
     - pJ
   * - saving
     - 22.43
     - 22.74
     - 19.02
     - %
   * - vdda (comparator, ready detector, delay line, sampling switch), four-step
     - 8.82
     - 5.78
     - 18.12
     - pJ
   * - total, four-step
     - 38.14
     - 36.91
     - 48.16
     - pJ
   * - total power at 125 kS/s
     - 4.77
     - 4.61
     - 6.02
     - uW

The energy bench prints each part and the control logic's split by cell class (Energy of the control
logic). At every corner the logic draws 11.68 to 11.69 pJ in four-step and 10.45 to 10.46 pJ in
one-step mode, 40 % and 28 % of the counted figures at typ.

Earlier releases of this datasheet gave a saving of 22.42 % at typ, counted over vref, the vddd
transistors and the sequencer instances alone. That count left out the SAR register, which shares the
sequencers' supply, and on the specification's count the same design saved 11.9 % (45.90 against
52.09 pJ, with 23.43 pJ in the register's clock trees, enable latches, flip-flops and buffers). The
control logic has since been cut from 26.66 to 11.69 pJ in four-step mode (Control logic), and the step
generator was resized and its restore schedule changed for energy, which took its four-step vref and
vddd transistor parts from 19.24 to 17.63 pJ at typ while its area grew from 0.181 to 0.2436 mm2. With
ideal taps the model gives 14.97 pJ for those two parts at typ (Model of errors, noise and energy), so
the generator as built costs 2.66 pJ. A sweep of its tank and flying capacitances on the model found
at best 0.10 pJ less at 41 % more area (0.342 mm2), so the stretch goal of 25 % stays missed with the
three attempts recorded on the pending list.

The generator bench runs the extracted generator with the five stepped capacitors of one side, each
stepped in its own bit cycle, for four conversions from empty tanks. Over its last conversion it drew
21.78, 25.25 and 19.97 pJ from vref and 1.34, 1.03 and 2.25 pJ from vddd at typ, slow and fast, a bench
figure without a row. The smallest gap between the two phases' switch gates, the project's row
generator_non_overlap (at least 1 ns), is 2.98, 3.98 and 2.67 ns there. The bench prints each tap's
largest excursion from its level during the conversions beside generator_settle:

.. list-table::
   :header-rows: 1

   * - Tap
     - typ
     - slow
     - fast
     - Unit
   * - v3q, largest excursion during a conversion
     - +8.8
     - +8.8
     - +8.8
     - %
   * - vhalf
     - +15.7
     - +9.6
     - +17.3
     - %
   * - v1q
     - +23.6
     - +27.0
     - +22.9
     - %

At fast the vdda part is about twice the typical one. Per-device currents of a conversion run at fast and
at typ show that most of the difference flows during the conversion, as through current of the delay
line's long-channel tap and clock inverters on their slow ramps and as the comparator's larger bias
current, while the idle current from vdda is about 0.22 uA. The delay line is left as it is, because it
sets the loop's timing. The vddd transistor part also rises at fast in both modes (3.04 and 1.33 pJ
against 1.44 and 0.20 pJ at typ), which takes the saving there to 19.02 %; its split by device at fast
was not run.

The generator's tap error before the next sample at fast comes from the leakage of the vhalf way's NMOS
devices at 85 C. It sets only how much charge the first steps of the next conversion draw from vref; the
end-of-conversion levels and the codes do not depend on it.

Device voltages
---------------

The sampling and generator benches read every node of the sampling switch with the bottom switches, and of
the generator, and ``midstep/stress.py`` gives each sg13_lv device's gate-source, gate-drain,
drain-source, gate-bulk and junction voltage over the run, as the worst value held for at least 1 ns and
as the raw peak. The held oxide voltage (the larger of the gate-source and gate-drain voltage) and the
held drain-source voltage are the project's rows, at most the 1.6 V that the sg13_lv model cards give.
The generator's bootstrap devices that carry vhalf plus vddd on its two gate lines, and the two senses
of those lines in its interlock, are the kit's thick-oxide devices, which carry no such figure.

.. list-table::
   :header-rows: 1

   * - Figure, held (peak)
     - typ
     - slow
     - fast
     - Unit
   * - sampling switch and bottom switches, oxide
     - 1.237 (1.561)
     - 1.193 (1.488)
     - 1.322 (1.642)
     - V
   * - sampling switch and bottom switches, drain-source
     - 1.200 (1.591)
     - 1.120 (1.511)
     - 1.320 (1.684)
     - V
   * - sampling switch and bottom switches, gate-bulk
     - 1.991 (1.991)
     - 1.897 (1.897)
     - 2.073 (2.073)
     - V
   * - sampling switch and bottom switches, junction
     - 1.991 (1.991)
     - 1.897 (1.897)
     - 2.073 (2.073)
     - V
   * - generator, oxide
     - 1.400 (1.489)
     - 1.368 (1.397)
     - 1.502 (1.577)
     - V
   * - generator, drain-source
     - 1.212 (1.246)
     - 1.114 (1.139)
     - 1.323 (1.359)
     - V
   * - generator, gate-bulk
     - 1.616 (1.622)
     - 1.491 (1.526)
     - 1.709 (1.710)
     - V
   * - generator, junction
     - 1.616 (1.616)
     - 1.491 (1.491)
     - 1.709 (1.709)
     - V

The gate-bulk and junction figures have no row. The SG13G2 Process Specification (Rev. 1.2), sections 2.1
and 2.2, gives 12 V for the junction breakdowns BVNPW and BVPNW. The gates that stand highest above their
bulk are those of the input ways and bootstrap switches on the boost bus, and the generator's switches on
its gate lines, and each of them is high only while its channel is inverted at the level it passes, so
the oxide carries the gate-channel voltage, which is the oxide figure above. In the extracted generator
the devices are named by the extraction (xgenerator.x3 is a finger of the v3q switch of the third flying
capacitor).

Nodes against the rails
-----------------------

The other blocks have no node outside their rails in operation. The rails bench of the crossings
configuration runs the whole ADC from power-up through one conversion and into the second sampling
phase with every node saved, and ``benches/post_rails.py`` gives, for every node of the comparator, the
ready detector, the delay line and the bottom switches, how far it goes above its block's supply or
below vss, held for 1 ns, from the end of the first sampling phase on (the supply ramp and the
conversion that the logic runs before its first sample are left out). The boost buses belong to the
sampling switch and are left to its device voltages. Run ``signoff sim signoff/crossings/crossings.toml
rails --corner typ,slow,fast`` on commit fb0af95:

.. list-table::
   :header-rows: 1

   * - Block, held
     - typ
     - slow
     - fast
     - Unit
   * - comparator, above its supply
     - 28
     - 40
     - 14
     - mV
   * - comparator, below vss
     - 40
     - 30
     - 125
     - mV
   * - ready detector, above its supply
     - 1
     - 2
     - 1
     - mV
   * - ready detector, below vss
     - 2
     - 4
     - 2
     - mV
   * - delay line, above its supply
     - 52
     - 115
     - 28
     - mV
   * - delay line, below vss
     - 8
     - 7
     - 4
     - mV
   * - bottom switches, above its supply
     - 1
     - 1
     - 2
     - mV
   * - bottom switches, below vss
     - 35
     - 29
     - 55
     - mV
   * - sample falling to both boost buses below 0.1 V
     - 0.81
     - 1.22
     - 0.64
     - ns
   * - sample falling to hold at vdda/2
     - 2.33
     - 3.41
     - 1.98
     - ns

The comparator's lowest node is its top-plate input (the array's top plate, which the conversion pulls
below vss at the last decisions) or its bias node as run falls. No node comes within 0.4 V of a
junction's forward voltage.

Crossings
---------

Each block's shortest bench was run at the crossings of the specification's ranges by ``make crossings``,
which runs ``signoff sim signoff/crossings/crossings.toml`` on the extracted comparator and generator.
The offset column was run on commit fb0af95 and the others on 290e75a, whose circuits are the same. The offset figure is the sigma of four seeds, the same seeds at every crossing, whose sigma at the
three corners above, from the 40-seed runs of the clean-clone run, is 2.25, 1.87 and 3.22 mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Loop bit cycle, ns
     - Offset sigma of 4 seeds, mV
     - Input way lag, ns
     - Sampling oxide, V
     - Sampling drain-source, V
     - Generator tap error, %
     - Generator oxide, V
     - Generator drain-source, V
     - Generator non-overlap, ns
     - b256 step error, %
   * - ss_cold_high
     - 200.6
     - 1.96
     - 67.0 to 70.7
     - 1.400
     - 1.321
     - 0.385
     - 1.476
     - 1.341
     - 2.65
     - 3.27
   * - ff_hot_low
     - 205.9
     - 3.04
     - 59.1 to 65.5
     - 1.199
     - 1.080
     - 0.117
     - 1.332
     - 1.082
     - 3.27
     - 0.033
   * - ff_cold_high
     - 121.3
     - 2.16
     - 55.1 to 57.6
     - 1.418
     - 1.320
     - 0.378
     - 1.477
     - 1.323
     - 2.05
     - 0.043
   * - ss_hot_low
     - 378.9
     - 2.65
     - 73.5 to 82.1
     - 1.403
     - 1.085
     - 0.364
     - 1.295
     - 1.106
     - 4.79
     - 1.66
   * - sf_cold_low
     - 217.2
     - 2.80
     - 65.3 to 73.5
     - 1.108
     - 1.142
     - 0.360
     - 1.353
     - 1.110
     - 3.02
     - 0.69
   * - fs_cold_low
     - 219.1
     - 1.87
     - 64.2 to 70.7
     - 1.131
     - 1.080
     - 0.374
     - 1.343
     - 1.107
     - 3.35
     - 0.57
   * - ss_bcs
     - 252.8
     - 1.96
     - 60.0 to 69.1
     - 1.153
     - 1.098
     - 0.488
     - 1.368
     - 1.113
     - 3.98
     - 0.84
   * - ff_wcs
     - 197.6
     - 3.02
     - 68.2 to 72.0
     - 1.342
     - 1.320
     - 0.120
     - 1.502
     - 1.323
     - 2.66
     - 0.12

The crossings are ss at 1.32 V and -20 C (ss_cold_high), ff at 1.08 V and 85 C (ff_hot_low), ff at
1.32 V and -20 C (ff_cold_high), ss at 1.08 V and 85 C (ss_hot_low), sf and fs at 1.08 V and -20 C, ss
transistors at 1.08 V and -20 C with bcs passives (ss_bcs), and ff transistors at 1.32 V and 85 C with wcs
passives (ff_wcs). The b256 step error is the largest error of the largest capacitor's bottom plate at
the end of any of its four steps, each 70 ns long (the shortest quarter at slow), in percent of a quarter
of vref. The v3q, vhalf and v1q ways are sized for gate energy and leave a few percent of their step to
the next way, so the step to v3q ends 3.27 % short at ss_cold_high; the low way, sized for accuracy,
finishes the plate, and the model's residue at the next decision (the row settle) stays below 1 uV at
every corner. Every block works at every crossing and every row holds there.

With the thick-oxide devices at the process opposite to the thin-oxide ones (``signoff sim
signoff/crossings/crossings.toml generator_opposed --corner
ss_cold_high,ff_hot_low,ff_cold_high,ss_hot_low,ss_bcs,ff_wcs``), which the kit's separate thick-oxide
library allows, the generator's smallest non-overlap is 1.90 ns at ff_cold_high with the thick-oxide
devices at ss (5.27 ns at most elsewhere), its worst tap error 0.50 % at ss_bcs, and its held oxide and
drain-source voltages at most 1.53 V and 1.33 V, against the rows' 1 ns, 1 %, 1.6 V and 1.6 V.

The slowest loop is at ss, 85 C and 1.08 V, where the delay line's long starving devices lose mobility.
Its staircase (``signoff sim signoff/crossings/crossings.toml staircase --corner ss_hot_low``, on commit
fb0af95) gives a code error of 0 LSB from the endpoint line, 2.70 us of end-of-conversion margin and a
conversion time of 3.795 us. Its log holds 10 reports of the logic running up to 0.22 ns past an
accepted analog step, and none of them at a time that is not an input edge taken from an accepted point
(the row cosim_staircase there). At fast and hot, the conversions just either side of mid-scale
(``signoff sim signoff/crossings/crossings.toml midscale --corner fast``, on commit 290e75a) give codes
511 and 513 for the centres of 511 and 512, the 1 LSB described above.

Model of errors, noise and energy
---------------------------------

The model (``midstep/model.py`` and ``midstep/charge.py``, run by the command bench model,
``benches/model.py``) converts a 4096-point coherent sine at -0.5 dBFS in bin 2039 (62.2 kHz at
125 kS/s) once for each array mismatch draw of seeds 1 to 20, and reports the lowest SNDR. Its errors are
unit-capacitor mismatch, kT/C on each side, comparator noise, the comparator's offset against common
mode from vref/2 to vref/32, the input ways' lag against level, and the unsettled residue of the bottom
plates at every decision. Every parameter comes from runs of the corner's own netlists inside the same
bench, which reads no other bench's results.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - typ
     - slow
     - fast
   * - unit capacitance (fF)
     - drawn 8.2 um cap_cmim unit at the corner's area capacitance, schematic
     - 102.2
     - 112.3
     - 92.1
   * - unit sigma (%)
     - the kit's matching, 1 % over the square root of the area in um2
     - 0.122
     - 0.122
     - 0.122
   * - top-plate parasitic (fF)
     - device loads of the extracted comparator and the schematic switches
     - 431
     - 429
     - 432
   * - integration time (ns)
     - transient of the extracted comparator
     - 12.8
     - 13.9
     - 10.3
   * - comparator noise at vref/2 and vref/32 common mode (uV rms, estimate)
     - .noise of the extracted comparator at four drain levels of its ramp
     - 224, 242
     - 223, 227
     - 239, 350
   * - kT/C, differential (uV rms)
     - unit capacitance and top-plate parasitic
     - 12.5
     - 11.0
     - 14.4
   * - offset shift over common mode, sigma and worst of 4 seeds (mV)
     - offset deck of the extracted comparator
     - 0.30, 0.74
     - 0.16, 0.47
     - 0.68, 1.46
   * - input way lag at 0.1 and 0.9 V (ns)
     - sampling deck, schematic
     - 62.9, 67.2
     - 71.9, 81.5
     - 56.5, 59.7
   * - bit cycle, shortest quarter, D (ns)
     - loop deck, extracted comparator
     - 203, 47.6, 93.4
     - 306, 70.8, 140
     - 162, 37.9, 75.7
   * - b256 low way and worst way time constant (ns)
     - way resistance from a switch deck (schematic) times the series capacitance
     - 3.29, 13.1
     - 4.32, 20.2
     - 3.00, 8.95
   * - worst settling residue at a decision (uV)
     - model, each step decaying with the way that takes over from it
     - 0.20
     - 0.15
     - 0.46

ngspice has no periodic noise analysis, so the comparator noise is an estimate. The input pair's drains
are held at the middle of each quarter of their ramp from vss to vdd/3, the differential drain current
noise and transconductance are summed over the four levels, and the density is weighted by sinc2 over
the integration time. The offset follows the top plates' common mode, which falls from vref/2 towards vss
during a conversion, so it acts as a code-dependent error. With the inputs at vref/2 the common mode
before decision k lies near vref/2^k, so the last five decisions fall below vref/32, the lowest level of
the offset deck, and the model holds each seed's offset curve at its vref/32 value for them. The offset
there is larger, and with it counted the SNDR at fast falls below the stretch goal of 58 dB, so
resolve_stretch fails at fast although the model bench prints 59.80 dB, while resolve holds at typ, slow
and fast. These results come from runs outside the sign-off whose decks are not in the project, with the
offset deck's levels taken below vss and the model fed with the curves they gave, and the note
"Comparator offset below vref/32" describes them.

The energy part is a charge network of both arrays, every bottom switch with its driver, the top-plate
loads and the extracted step generator, with every event settled completely. A MOS gate has its overlap
and fringe capacitance to drain and source at all times, and while the device conducts a channel charge
that follows the channel's level, both from a device run at the corner (the gate swung with the channel
on its rail and held at each tap). Idle currents come from a run with the generator cycled through its
restore pulses, and the taps' leakage is charged to vref at the taps' ratios. With ideal taps the
generator is replaced by three ideal sources counted with vref. The transistor figures beside it are
three four-step conversions of codes 160, 480 and 864 after a settling conversion at 512 from power-up,
integrated at the vref and vddd sources over each sample period, on the extracted comparator and
generator. agree takes the worst of the three conversions, and the vref and vddd errors of each are
printed beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Row
   * - SNDR, lowest of 20 draws (mean), model (dB)
     - 60.61 (60.70)
     - 60.68 (60.76)
     - 59.80 (59.93)
     - resolve, at least 56; stretch 58
   * - DNL sigma, worst code over 100 draws (LSB)
     - 0.021
     - 0.021
     - 0.021
     -
   * - model four-step energy, generator as built, vref + vddd (pJ)
     - 17.68 (16.20 + 1.48)
     - 18.81 (17.65 + 1.16)
     - 18.38 (15.43 + 2.95)
     -
   * - model four-step energy, ideal taps (pJ)
     - 14.97 (14.47 + 0.50)
     - 16.18 (15.82 + 0.36)
     - 15.56 (13.80 + 1.76)
     -
   * - model one-step energy (pJ)
     - 27.48
     - 29.98
     - 26.77
     -
   * - model against transistors, worst of three conversions (%)
     - 0.94
     - 4.95
     - 0.92
     - agree, at most 15

The model's energies above are over the staircase's codes. Each of the three conversions on
transistors, with the model's error of each supply:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - vref, transistors and model (pJ)
     - vref error
     - vddd, transistors and model (pJ)
     - vddd error
     - total error
   * - typ, 160
     - 14.36, 14.32
     - -0.29 %
     - 1.436, 1.484
     - +3.32 %
     - +0.04 %
   * - typ, 480
     - 20.38, 20.20
     - -0.90 %
     - 1.436, 1.484
     - +3.32 %
     - -0.62 %
   * - typ, 864
     - 14.28, 14.08
     - -1.37 %
     - 1.436, 1.484
     - +3.31 %
     - -0.94 %
   * - slow, 160
     - 16.32, 15.58
     - -4.55 %
     - 1.100, 1.162
     - +5.67 %
     - -3.90 %
   * - slow, 480
     - 22.96, 22.04
     - -3.97 %
     - 1.100, 1.162
     - +5.65 %
     - -3.53 %
   * - slow, 864
     - 16.24, 15.32
     - -5.67 %
     - 1.100, 1.162
     - +5.66 %
     - -4.95 %
   * - fast, 161
     - 13.65, 13.74
     - +0.64 %
     - 3.042, 2.950
     - -3.02 %
     - -0.03 %
   * - fast, 480
     - 19.08, 19.04
     - -0.21 %
     - 3.042, 2.950
     - -3.02 %
     - -0.59 %
   * - fast, 864
     - 13.59, 13.53
     - -0.46 %
     - 3.042, 2.950
     - -3.02 %
     - -0.92 %

At fast the conversion of the level of code 160 reads 161, the 1 LSB of the conversion bench's code 512
at fast. The model's vref part lies 4 to 6 % low at slow, which sets agree there, and the cause is not
analysed.

The figures of this section were printed by the model bench in ``signoff run
signoff/midstep_sar.toml``. The model prints sqrt(2^(N-2)) sigma_u/Cu as its estimate of the worst DNL
sigma, 0.0195 LSB at typ. Each side holds 2^(N-1) units and its top plate moves by the ratio of the
switched capacitors to its own total, so the mid-scale code's width is set by two ratios of
2^(N-2) units against the rest, one on each side, each with a variance of 2^(N-1) sigma_u^2/4 in
LSB^2. The sum gives 2^(N-2) sigma_u^2, a quarter of the variance of one conventional array of 2^N units.
``tests/test_model.py`` checks the estimate against 800 drawn arrays. The model's vddd part once lay
0.6 to 1.1 pJ above the transistors' at every corner, because every gate was given the charge that it
holds with its channel on the rail, so the generator's switches at the taps read up to 45 % high. The
gate model above mends it.

Longer records run by ``make records`` at typ, outside the sign-off, took 2 min 48 s with no failure.
Over every code, the worst of 20 draws gave 0.048 LSB of DNL and 0.063 LSB of INL from the transition
levels, and 0.315 LSB of DNL and 0.174 LSB of INL from a ramp histogram with noise. A 65536-point
spectrum gave 60.61 dB. That run was made on the model before its idle currents were mended, which
leaves these figures unchanged.

.. figure:: img/spectrum.png

   Spectrum of the model at the corner of lowest SNDR, for its worst mismatch draw.

.. figure:: img/energy_code.png

   vref and vddd energy of each sample period against its code at typ, on transistors (eight levels of
   the energy bench) and from the model with the generator as built.

.. figure:: img/offset_common_mode.png

   Comparator offset over the 40 seeds of the offset bench against the input common mode, extracted
   layout.

The planted circuit fault ``tests/faults/low_way_narrow.patch`` draws the b256 low way of bottom_switch5
ten times narrower. The settling bench (``benches/model.py --settling``) takes the way resistances from
a switch deck and the bit timing from the loop deck of the same corner, and the model's residue at the
next decision rises from 0.20 to 58,370 uV at typ (``signoff sim signoff/midstep_sar.toml settling
--corner typ`` on the patched copy), which the project's row settle (at most 100 uV, the settling part
of the error budget) catches. A step's residue decays with the way that takes over from it, as the
settling chain of the model gives.

Control logic
-------------

sar_control (``rtl/sar_control.sv``) holds the bit pointer, the SAR register and the step sequencers of
both sides. It has no clock of its own and no clock tree. Every register is clocked by ready or quarter
gated down to the one capacitor or result it serves, so each sees only the edges of its own bit
cycle, and the way enables are decoded from the levels of the same gated pair.

ready, quarter and outp each pass one gate for each group of three capacitors (8 to 6, 5 to 3, and 2
to 0 with the tenth decision), enabled by ~passed[6], passed[6] & ~passed[3] and passed[3], and then
the capacitor's own gate, enabled by its pointer bit current[c] = passed[c+1] & ~passed[c] (passed[9]
read as 1). An edge of ready or quarter therefore moves only the nets of the group and the capacitor
that the pointer is on. The group and pointer enables move only at a falling quarter with ready low.

.. list-table::
   :header-rows: 1

   * - Element
     - Clocked by
     - Function
   * - passed[c], one a capacitor
     - falling edge of quarter gated for capacitor c
     - thermometer of the capacitors already decided, from 8 down. It takes (select_p[c] | select_n[c])
       & ~decide_clock[c], so it moves only at a falling quarter with ready low. The first falling
       quarter after run rises comes before any decision and leaves capacitor 8 in place.
   * - select_p[c], select_n[c]
     - rising edge of ready gated for capacitor c (decide_clock[c])
     - the decision for capacitor c, which side is discharged. Their data are outp gated by the
       pointer bit, so they stay still at every other capacitor.
   * - code[9:5], finished
     - rising edge of ready gated by group 2 to 0 and passed[0] (the tenth decision's clock, upper gate)
     - the result's upper bits from select_n[8:4], and the end of the conversion's decisions. No clock
       moves a select flag after the tenth decision, so a stray ready reloads the same bits.
   * - code[4:1], code[0]
     - the same clock through its own gate (lower gate)
     - select_n[3:0], and the last bit from outp, loaded once while finished is low
   * - eoc
     - falling edge of the upper gate's clock, cleared while sample is high
     - end of conversion, about D after the code is loaded
   * - way enables, restore, run
     - none (decoded)
     - ref, 3q, half, 1q and low ways of the five largest capacitors of each side from the capacitor's
       gated ready and quarter, its select flag and one_step; ref and low ways of the others; restore
       and run from the pointer, hold and one_step

hold and rst_n clear the pointer, the select flags and finished. In four-step mode restore is
hold & (~passed[8] | passed[7] & ~passed[5] | passed[4] & ~passed[3]), which is high from hold through
bit cycle 1, in cycles 3 and 4 and in cycle 6, so the generator reconfigures as hold rises and at the
falling quarters that end cycles 1, 2, 4, 5 and 6. Each pointer bit enters that expression once and
moves alone with ready low, so restore moves once at each of those quarters and nowhere else. In
one-step mode restore stays low.

The command bench logic (``benches/logic_bench.py``) builds a Verilator testbench that closes the loop
through a behavioural model of the two arrays, the comparator and the delay line. It converts 331 inputs
(both ends, mid-scale, four inputs at each of 31 major transitions and 200 seeded random ones) in each
mode at three loop timings (D of 40, 93 and 160 ns), and checks every code and the sequence and timing of
every way enable, restore, run and eoc. It then converts eight codes with a stray ready pulse after the
tenth decision at each level of outp, three codes with an early and a late dip on ready, a dip on quarter
and a runt on ready at decisions 1, 4, 6, 7, 9 and 10, where only the capacitor being decided may move,
and four codes with the residual hazard below, which must take exactly one more decision. An Icarus
testbench holds rst_n low with the other inputs unknown or at either level in 128 combinations and counts
the outputs that stay unknown.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - failures
     - 0 in 2646 conversions, 192 stray-pulse, 11880 runt and 72 residual-hazard checks
     - logic_bench, at most 0
   * - unknown outputs after reset
     - 0 in 128 cases
     - logic_reset, at most 0

The figures were printed by ``signoff sim signoff/midstep_sar.toml logic``. The planted fault
``tests/faults/sequencer_steps_swapped.patch``, applied to a copy of the design, gives 6465 failures in
``benches/logic_bench.py`` run there.

The control logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2, cells sg13g2_stdcell) by the command bench flow (``benches/flow.py``). Synthesis keeps every
module whole, so the gating stays in front of each decode. Before placement, ready, quarter and outp each
get one sg13g2_buf_1, whose supplies are connected at once, and the buffers and the 139 nets that the
three reach through gates, up to register pins and ports, are kept from the resizer. The tree builder is
given no clock, so no clock tree is built. The other inputs get the stock port buffers and the
outputs none. The core is 75 um
square in a 125 um die at a placement density of 0.75. The routed block holds 256 cells in 3832 um2. The
constraints (``benches/flow/sar_control.sdc``) describe the loop at fast, where it runs shortest, from
``signoff sim signoff/midstep_sar.toml loop --corner fast``.

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
   * - ready
     - clock on its port, period 162.37 ns, high for 78.64 ns
   * - quarter
     - clock on its port, same period, rising 38.15 ns after ready rises and falling 37.90 ns after
       ready falls
   * - register clocks
     - gated from ready and quarter and propagated through the gates, with clock-gating checks where a
       gated clock reaches a flip-flop or a latch
   * - outp
     - settles 0.4 ns before ready rises (setup), changes no earlier than 0.1 ns before ready falls
       (hold)
   * - hold, one_step
     - move at a falling ready
   * - rst_n, sample
     - timed from a virtual clock halfway between a falling ready and a falling quarter
   * - outputs
     - settle within 2 ns of the edge that moves them, counted from the clock port
   * - pointer flip-flops to the way enables, run, eoc and code
     - within the 45.83 ns before ready rises again, in place of the 2 ns budget; restore keeps the
       2 ns budget
   * - derate and corners
     - 0.95 early and 1.05 late, setup on the slow Liberty (1.08 V, 125 C), hold on the fast one
       (1.32 V, -40 C)

The one exception follows from the clocking. The pointer bits move at a falling quarter with ready low,
where every stepped capacitor's ways already follow the levels of ready and quarter, so no way enable
moves with them, and their paths through the group and capacitor gates are held to the same window as
the clock-gating checks of those gates. restore does move with the pointer bits, at five of its six
edges, so its paths from them keep the 2 ns budget. OpenSTA leaves the flip-flops' clear-to-output arcs
untimed, so the clear as hold falls is checked only by the gate-level run, and the sequencer and restore
gates get no clock-gating check, because no register follows them.

The gate-level run simulates the routed netlist in Icarus with the kit's cell models and OpenSTA's SDF
at slow and at fast. It converts eight codes (0, 1023, 512, 511, 341, 682, 85 and 938) in both modes and
counts every edge of the way enables and of restore, from hold rising through each decision to the clear
as hold falls, against the expected sequence. The flow bench also counts the cells' supply pins that are
on no net in the final database.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - router, DRC and antenna violations, and supply pins on no net
     - 0 (0 of 1514 supply pins)
     - flow_routed, at most 0
   * - worst setup slack at slow
     - 0.1307 ns
     - flow_setup, at least 0
   * - worst hold slack at fast
     - 0.0799 ns
     - flow_hold, at least 0
   * - extra or missing pulses, slow and fast, both modes
     - 0
     - flow_pulses, at most 0

The figures were printed by ``signoff sim signoff/midstep_sar.toml flow``, where the flow took 1.6
minutes.

Energy of the control logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The energy of the routed netlist is the report_power estimate of the typical Liberty with the activity
of a gate-level run through the energy bench's eight codes at the typical loop timing (ready high 97.17
ns, low 105.4 ns, quarter 47.69 ns behind it, as the energy bench measured them at typ) and 5 fF on every
output, printed by ``benches/logic_power.py four one --codes 64 192 320 448 576 704 832 960 --ready-high
97.17 --ready-low 105.4 --quarter 47.69 --load-ff 5`` with the netlist and parasitics of the flow run
above.

.. list-table::
   :header-rows: 1

   * - Group
     - four-step
     - one-step
   * - clock buffers (the port buffers of ready and quarter)
     - 0.58 pJ
     - 0.58 pJ
   * - flip-flops (39)
     - 4.51 pJ
     - 4.51 pJ
   * - other buffers (placement buffers on hold and the clear)
     - 0.42 pJ
     - 0.42 pJ
   * - port buffers (outp and the other inputs)
     - 0.31 pJ
     - 0.31 pJ
   * - other register logic (group, capacitor and data gates, pointer decode, restore, clears)
     - 3.33 pJ
     - 3.25 pJ
   * - sequencers
     - 2.19 pJ
     - 1.04 pJ
   * - leakage
     - 0.37 pJ
     - 0.36 pJ
   * - total
     - 11.69 pJ
     - 10.46 pJ

Synthesised, with no wires and the ports undriven, the same command without the netlist gives 9.04 pJ
in four-step mode and 8.00 pJ in one-step mode. The flip-flops are the largest part. report_power counts
53 to 64 fJ for a clock cycle of sg13g2_dfrbpq_1 and about 12 fJ for each move of its data while its
clock is low, and each select flag and pointer bit draws 120 to 150 fJ a conversion with its clear. The
flip-flops, sequencers and leakage take 7.07 pJ in four-step mode, and the other 4.62 pJ carries about
60 edges of ready, quarter and outp through a buffer and two levels of gates, and hold and the clear to
their loads. code[9:1] were latches of the select flags for a while, which drew 11.53 pJ, but a runt on
ready at the tenth decision could set finished and leave the latches on the previous result (see the
Design review), so they are flip-flops on the clock that sets finished again.

Residual hazards
~~~~~~~~~~~~~~~~

A runt during the tenth decision is taken as that decision and can cost 1 LSB, because the code then
loads once. code[9:5] and finished share one clock gate, so a runt that sets finished has clocked
them too. A ready edge within the setup and hold window of a pointer bit around a falling quarter can
go either way. A rising ready while the pointer is still on a decided capacitor, between its falling
ready and its falling quarter with the comparator held in reset, clocks that capacitor's flags again
with outp low. If it is still high as quarter falls, the pointer stays, and if it lasts until its own
quarter copy falls with the next decision's ready high (about 12 ns at the typical loop timing and 9 ns
at fast), the pointer stays through the next decision as well. That decision then takes the same
capacitor again, every later one lands one capacitor high, and the conversion needs an eleventh ready to
end, a bit cycle late and with a wrong code. The logic bench keeps this case with its expected result at
the fifth decision. A fix would have to move the pointer at the later of the falling quarter and the
falling ready, which needs one more flip-flop for each capacitor, and the hold of the pointer while ready
is high is what keeps a runt on ready and a dip on quarter from moving it.

Layout
------

The comparator and the step generator are drawn by ``layout/comparator.tcl`` and
``layout/step_generator.tcl``, short Magic scripts that place the kit's own device generators and wire
them in plain metal, with every port labelled on metal in the top cell. ``make layout`` writes their GDS
under build/layout, and ``layout/rhigh_layers.py`` adds the rhigh implant layers that Magic leaves out.
Each block has its own configuration of kind analog: ``signoff run signoff/comparator.toml`` and
``signoff run signoff/step_generator.toml`` give zero DRC errors in the kit's deck, an LVS match, and
their own rows at every corner on the extracted layout. The kit rules LU.b (every part of an N+ area
outside a well within 20 um of a substrate tie) and the wide-line spaces of Metal1 to Metal5 and TopMetal2
are also measured by the project's own ``midstep/kit_rules.py`` in those runs.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Own row, typ / slow / fast
     - Farthest N+ from a tie
     - Wide-line space violations
   * - comparator
     - 1868 um2
     - decision at 1 mV and vref/32, 13.7 / 19.7 / 10.1 ns (at most 30 ns)
     - 7.7 um
     - 0
   * - step_generator
     - 0.2436 mm2
     - worst tap error with the tanks preset 2% low, 0.359 / 0.429 / 0.122 % (at most 1 %)
     - 3.1 um
     - 0

The comparator's input pair is a common centroid of 1.5 um fingers on one diffusion, with two dummies at
each end (dummy dummy A A B B B B A A dummy dummy), so that every finger of the pair stands at least two
fingers from the end of the diffusion and from the well edge. The latch rows are mirrored about the pair's axis and every differential pair of tracks between
shields with mirrored lengths. Its bias resistor is ten straight rhigh segments of 50 um joined in
Metal1. Each capacitor array of the generator is 25 cap_cmim units of 29.15 um (32 pF), the largest that
the kit's generator draws. The three tanks and the two flying capacitors of stage 2 take one array each,
and the stage 1 flying capacitor two, because every charge that the taps return to vref passes through
it. The flying capacitors carry their Metal5 bottom plates on their upper terminal, so that the plate's
substrate parasitic hands its charge down to the lower tap, except the second array of stage 1, which
faces the other way so that the two plates' parasitics balance at vhalf.

.. figure:: img/comparator_layout.png

   The comparator, drawn by ``python3 doc/plot_layout.py build/layout/comparator.gds
   doc/img/comparator_layout.png``.

.. figure:: img/step_generator_layout.png

   The step generator with its seven capacitor arrays, drawn by ``python3 doc/plot_layout.py
   build/layout/step_generator.gds doc/img/step_generator_layout.png``.

.. figure:: img/staircase.png

   Code error from the endpoint line of the eight staircase levels at each corner.

.. figure:: img/generator.png

   Worst tap error of the generator at the end of each conversion from empty tanks.

.. figure:: img/energy.png

   Energy per conversion counted for the saving, in each mode at typ.

These three figures, and those of the model section, are drawn by ``doc/plot_figures.py`` from the
folder of one ``signoff run signoff/midstep_sar.toml``.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - MOS each
     - Function
   * - sample_switch
     - 1
     - 35
     - top-plate switches to vss, and one bootstrap circuit a side that drives the gates of that side's input ways
   * - cap_array
     - 2
     - 0
     - 512 unit cap_cmim (8.2 um square) a side as b256 to b1 and one dummy, one instance each
   * - bottom_switch5
     - 10
     - 22
     - input, vref, v3q, vhalf, v1q and vss ways of one of the five largest capacitors, with the drivers of its enables
   * - bottom_switch2
     - 10
     - 8
     - input, vref and vss ways of one of the four smallest capacitors or the dummy
   * - comparator
     - 1
     - 30
     - pmos-input integrator with a clocked current-source tail, biased from an rhigh resistor and a diode, a separate latch stage, and two dummies at each end of the input pair (drawn)
   * - ready_detector
     - 1
     - 6
     - raises ready as either comparator output rises
   * - delay_line
     - 1
     - 28
     - current-starved delay D from ready to the comparator clock, with a tap at D/2 for quarter
   * - step_generator
     - 1
     - 44
     - two-stage switched-capacitor generator of v3q, vhalf and v1q from vref, with seven capacitor arrays of 25 units (32 pF) as three tanks and three flying capacitors (drawn); six of its MOS are thick-oxide
   * - ref_decap
     - 1
     - 0
     - decoupling of vref inside the macro
   * - sar_control
     - 1
     - logic
     - SAR register, one-hot bit pointer and the step sequencers of the ten capacitors of each side

The whole ADC holds 443 MOS, within the architecture's budget of 450 that keeps one conversion within a few
minutes of simulation on one thread.

Open items
----------

Every part of the specification is built. The stretch goal of a 25 % saving is missed (22.43 % at typ
on the specification's count) and stands in ``signoff/pending`` with its figure and three recorded
attempts. The stretch goal of 58 dB SNDR fails at fast once the comparator's offset below vref/32
is counted, which neither the offset bench nor the model reaches, and the same list holds it. The
inputs' common mode is characterised at exactly vref/2 alone (see Pins). The landing check took
20 min 20 s on eight cores in its latest clean-clone run (commit cf54ccf), within its aim of 30
minutes, and 128 CPU minutes against its aim of 120, which the same list records. The clear of the
control logic as hold falls is not timed by OpenSTA and is checked only by the gate-level run. No bench
on transistors checks that ready never rises while run is low. The model's vref energy lies 4 to 6 % below the
transistors' at slow, and the cause is not analysed. The offset bench's check of its servo range has no
test of its own and was run once with a servo cut short.
