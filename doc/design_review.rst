Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below gives the
case that fails, its severity, the change made and the test or run that checks it. Findings 11 to 13 came
from a second reading of the plan. A run named as cover is a bench of the ``signoff run`` configuration
unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Tracking through transmission gates at ss, -20 C, 1.08 V: both halves below threshold near
       mid-scale (0.44 and 0.56 V a side), so 9 to 12 LSB of the previous sample remain.
     - blocks convert and function at slow
     - Every capacitor has its own NMOS input way whose gate sits on a bootstrapped bus at the input
       plus vdda. The low way is a plain NMOS to vss.
     - staircase at every corner with levels at plus and minus one eighth of full scale; sampling bench
       at every corner
   * - 2
     - Level-dependent resistance of the tracking path gives a level-dependent lag and a third harmonic
       near -45 dBc, which a model without a sampling term would miss.
     - blocks resolve
     - Bootstrapped input ways keep the resistance flat. The lag against level is measured for the
       model.
     - sampling bench (lag at five levels and its spread); the model, which takes the lag against
       level from its own sampling run at each corner (row resolve)
   * - 3
     - Comparator gain falls about four times from vref/2 to zero common mode, so the offset grows and
       shifts between decisions.
     - can block match and convert
     - PMOS current-source tail from a resistor and a diode-connected device, enabled by run. The offset
       bench measures five common modes.
     - offset bench at every corner, 40 seeds
   * - 4
     - restore toggling on every step edge (37 a conversion) costs more gate and parasitic energy than
       the steps save.
     - blocks save_energy
     - restore follows ready for the first six bit cycles only (12 edges). Switches on vhalf are sized
       at the slow corner.
     - energy bench (saving_pct); generator bench at slow
   * - 5
     - With every output changing at once at hold, a floating top plate could be pulled below ground and
       the first decision could come while the bottom plates still move.
     - blocks convert and function
     - The sampling switch opens the top plates, then drops the boost buses, then raises hold. The
       delay line's input is ready or not run, so the first decision comes D after run.
     - conversion bench (top_min_v and first_decision_ns)
   * - 6
     - Per-capacitor state machines clocked by ready and quarter would spend about 14 pJ a conversion.
     - can block save_energy
     - The sequencers hold no flip-flops and decode their steps from ready and quarter, gated by the
       pointer and the select flag. quarter is held off in one-step mode.
     - energy bench (logic part for each mode)
   * - 7
     - The largest vhalf way at the slow corner completes only about 42% of its step within a quarter.
     - degrades agree at slow
     - The vhalf way is sized at the slow corner.
     - generator bench at slow; the model, which settles each way at the corner's step durations (row
       resolve, worst residue 2.93 uV at slow) and compares its energy with the transistors (row agree)
   * - 8
     - Undamped supply inductance and too many edges would push the benches past the CI time.
     - degrades CI time
     - Supplies reach the macro through 1 Ohm without inductance, the on-chip decoupling is damped, and
       the first whole conversion is timed.
     - CPU time of the conversion bench, recorded in the datasheet
   * - 9
     - A generator figure taken as the worst excursion fails by design while the largest capacitor steps.
     - blocks generator_settle
     - Each tap is read at the end of each conversion, and the figure is the worst tap at the last one.
     - generator bench
   * - 10
     - At slow the input pair has little gate drive at 0.55 V common mode, so the first decision is slow.
     - minor
     - 150 ns is allowed for the first decision, and the current-source tail helps.
     - conversion bench (first_decision_ns); staircase (eoc_margin_us) at slow
   * - 11
     - If the bit pointer moved as ready rises, every discharged capacitor would be decoded for a moment
       as being at its first step and reconnected to v3q, and restore would get a runt pulse at the
       seventh decision. The energy bench would not see it, because the logic updates at once in
       simulation.
     - hides a loss in save_energy
     - The pointer advances on the ungated quarter's falling edge while ready is low, and only the
       select flag is captured as ready rises. The low way's decode holds one term true across every
       pointer change.
     - the logic bench, which checks the order and timing of every way enable and restore in RTL; the
       project's row flow_pulses, a gate-level run of the routed netlist with OpenSTA's delays at slow
       and fast that counts every edge of the way enables and restore over eight codes in both modes
   * - 12
     - Judging the offset at one common mode lets a larger offset at the first decisions pass.
     - can hide a match failure
     - offset_mv is the signed offset of largest magnitude over the five common modes of each seed.
     - offset bench, row match with 40 seeds at each corner
   * - 13
     - Code and eoc changed on the same edge, so a register clocked by eoc could capture a mixed code.
     - user-visible timing fault
     - code is latched as ready rises at the tenth decision and eoc rises as ready falls, about D later.
       The benches read code on the rising edge of eoc.
     - conversion and staircase benches; the project's row code_before_eoc (conversion bench,
       code_lead_ns at least 20 ns at each corner)

Review of the first cut
-----------------------

The first transistor cut was read as netlists, run logs and waveforms of whole conversions, and one block
was run at one corner for each finding. Findings 14 to 19 below, and the fixes, were each checked with the
shortest run that shows them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The generator's gate bootstraps lifted gate_a to 1.750 V at fast with the tanks at their working
       levels, and gate_b held 1.659 V through the idle time, across the gate oxide of xbtop and from
       gate to drain and drain to source of xbgate, against the 1.6 V of the sg13_lv model cards. A
       thin-oxide version with a bootstrap-referenced pmos gate and a cascoded pull-down pulled the
       capacitor's bottom plate to -0.40 V at turn-on, so its devices still saw 1.70 V.
     - reliability, blocks tape-out
     - xbtop and xbgate are the kit's thick-oxide devices, rated 3.0 V, which still lift gate_a within
       3.5 ns at ss, 1.08 V and -20 C. The worst sg13_lv device of the generator then sees 1.471 V over
       40 combinations of process, supply, temperature and MIM corner.
     - the project's rows generator_oxide and generator_drain_source (generator bench, at most 1.6 V
       held for 1 ns, every corner); the generator bench at the crossings
   * - 15
     - The sampling switch's boost bus reaches 2.12 V at fast with a 1.0 V input, on the drain junction
       of xm3c and from the gates of xm4, xm7 and every input way to their bulk, against the cards'
       1.6 V for VDB_MAX and VGB_MAX.
     - reliability, to be shown
     - No change. The SG13G2 Process Specification (Rev. 1.2), sections 2.1 and 2.2, gives 12 V for the
       junction breakdowns BVNPW and BVPNW and states its thin-oxide devices for a gate-source voltage
       up to 1.65 V. The bus is only high while the channels under it are inverted at the input level,
       so the oxide carries the gate-channel voltage, at most 1.32 V held. The citation stands beside
       the devices.
     - sampling bench: gate_bulk_v and junction_v printed at every corner, oxide_v as the row
       sampling_oxide
   * - 16
     - Device stress was not measured. Measuring it found the hold gate's pull-up of two long series
       pmos devices kicking its floating middle node 0.78 V above vdda as sample rose, so xhdp2 held
       1.797 V drain to source at typ and 1.866 V at fast.
     - reliability
     - midstep/stress.py reads a block netlist and a transient of every node and gives each device's
       worst held and peak voltages. The hold gate's delay now comes from one always-on long device
       between two short switching ones.
     - tests/test_stress.py; the rows sampling_oxide and sampling_drain_source; the planted fault
       hold_gate_long_switches
   * - 17
     - The conversion and staircase benches reached their operating point at the slow corner only by
       ngspice's transient fallback, because the inputs stood at their levels while every supply was
       at 0 V and the nodes between them hung on leakage.
     - verification hole
     - The inputs rise with the supplies, so the point at time zero is solved directly.
     - conversion and staircase at slow (no fallback note in their logs)
   * - 18
     - The co-simulated logic ran about 0.26 ns past an analog step that ngspice then rejected, at every
       sampling edge.
     - verification hole
     - Shown harmless: the input edge is hold rising, which the accepted solution holds at the time the
       bridge gives it, and the logic schedules its outputs from its own time. At ss, 85 C and 1.08 V
       quarter rising does the same. A report counts unless its logic time is an input edge that a
       bridge took from an accepted time point.
     - the project's rows cosim_conversion and cosim_staircase (at most zero)
   * - 19
     - At fast the energy bench gave vdda 17.39 pJ and vddd 5.15 pJ a conversion against 8.19 and
       1.97 pJ at typ. The vddd part came from forty weak 0.15 by 0.5 um pull-downs in the bottom-switch
       drivers, each leaking 5.5 nA at ff and 85 C, a long channel having the lower threshold in this
       kit. The vdda part is mostly the through current of the delay line's long-channel tap and clock
       inverters on their slow ramps, and the comparator's bias, during the conversion, with 0.22 uA
       of idle current.
     - degrades power at fast
     - Each weak pull-down is a switching device of 0.15 by 0.13 um above an always-on 0.15 by 0.3 um
       device whose gate is on vddd, as strong and leaking about 0.5 nA. A first stack of two switching
       devices left its middle node floating, kicked 0.29 V below vss at slow. The delay line's through
       current is left, because it sets the loop's timing. The fast energy bench then gave 4.47 pJ of
       vddd in four-step and 1.38 pJ in one-step mode.
     - energy bench at every corner, recorded in the datasheet

Review of the register's clocking
---------------------------------

The SAR register drew 27.6 pJ a conversion in report_power against the plan's 7 pJ, because every
flip-flop was clocked by every edge of ready or quarter. The change clocks each capacitor's select flags
only at its own decision, each bit of the pointer only at its own falling quarter, and the code, finished
and eoc only at the tenth decision. It was put twice, before it was built, to a reviewer who had no part in
it and was given only the specification and the changed design. Each time the reviewer ran the old and the
new design side by side in Icarus and Verilator and compared every port.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - A rising edge of ready after the tenth decision, before the clear, reloaded the code, because the
       code register had lost its load condition (all ten decisions at outp high, then one more ready
       pulse at outp low turned code 0x000 into 0x001).
     - silent wrong code, if ready ever rises with run low
     - The code loads only while finished is low. finished stays out of the clock, which would otherwise
       cut the clock pulse short.
     - the reviewer's side-by-side run with stray ready pulses after the tenth decision; the logic bench,
       which gives eight codes a stray ready pulse after the tenth decision at each level of outp, in both
       modes at each loop timing, and fails with a wrong code when the load condition is removed from a
       copy of the design
   * - 21
     - A runt on ready (high, low after 1 ns, high again 0.3 ns later) reaches quarter D/2 later as a
       falling edge while ready is high. That moves the pointer, and the next capacitor's gated clock
       rose at once and captured the previous decision (a runt at the first decision turned code 716
       into 768). The old design waited for the next rising edge of ready.
     - wrong code on a runt of ready, about half the inputs
     - The enables of the select flags' clocks and of the tenth decision's clock are latched while
       ready is low, so they change only before ready rises. The reviewer's runt bench gave every code
       exactly on this version (301 inputs), run again on the design as built.
     - the reviewer's runt bench; the logic bench, which puts a dip on ready, a dip on quarter and a
       runt on ready at decisions 1, 4, 6, 7, 9 and 10 of three codes in both modes at each loop timing,
       checks that only the current capacitor moves and that the code is right, and fails with 716 read
       as 768 when the enable latch is removed from a copy of the design. A runt during the tenth
       decision is taken as that decision, because the code then loads once and the comparator's later
       decision loads nothing, so it can cost 1 LSB, where a runt at an earlier decision is overwritten
       by the decision that follows it.

The reviewer also asked for a check on transistors that ready never rises while run is low. No bench
measures that yet. On transistors the tenth decision is checked only through the codes and the row
code_before_eoc of the conversion and staircase benches.

Review of the control logic's energy
------------------------------------

On the specification's count the saving covers the whole vddd rail, so the whole control logic counts.
The routed logic drew 26.66 pJ a conversion in four-step mode (``benches/logic_power.py`` with the
settings of the datasheet's Control logic section), mostly in clock trees, ten enable latches and
resizer buffers that followed every edge of ready or quarter. The change moves each pointer bit at a
falling quarter only while its capacitor's decision clock is low, so the enable latches go, passes
ready, quarter and outp through one gate for each group of three capacitors, and builds no clock tree.
It was put to one reviewer who had no part in it and was given only the specification and the changed
design. The reviewer ran the earlier and the changed RTL side by side in Icarus under 34,250 disturbed
runs at typical and fast loop timing in both modes, the routed netlist with OpenSTA's delays at slow and
fast in 35,716 runs, static timing at three corners and the routed netlist's energy. In normal
conversions both designs gave the same outputs at every instant. The restore schedule, the code latches
and a kept buffer on outp came after that review and were put to a second reviewer in the same way, who
ran the RTL against the reviewed version, the routed netlist with SDF delays, static timing with the
clear arcs enabled, and the cone of the tenth decision's clock on transistors in ngspice at three
corners. Findings 24 to 26 are from that second review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The buffers that the flow puts on ready and quarter before placement, and keeps from the resizer,
       are skipped by the final global_connect (ODB-0383). Their VDD and VSS pins were on no net in the
       final database and missing from the supply nets of the DEF, four floating supply pins for any
       LVS, power-grid or IR check, although the GDS abuts them to the rails.
     - minor
     - Supplies are connected as each buffer is inserted, before it is kept.
     - the flow bench, which counts the cells' supply pins on no net among the violations of
       flow_routed (0 of 1514)
   * - 23
     - A rising ready on a capacitor already decided, between its falling ready and its falling quarter
       with the comparator in reset, that is still high as quarter falls and lasts until its own quarter
       copy falls with the next decision's ready high (about 12 ns at typical and 9 ns at fast loop
       timing) holds the pointer twice. At the fifth decision the next decision retakes capacitor 5,
       every later one lands one capacitor high, and ten ready pulses no longer end the conversion
       (eoc low, code 0 in 32 of 32 such runs, where the earlier design gave the right code in 24 and
       one re-clocked flag in 8).
     - minor, only with a stray ready while the comparator is held in reset
     - None. The hold of the pointer while ready is high keeps a runt on ready and a dip on quarter
       (finding 21) from moving it, and moving the pointer at the later of the falling quarter and the
       falling ready needs one more flip-flop for each capacitor. The case is a residual hazard of the
       datasheet's Control logic section.
     - the logic bench, which gives four codes this stray at the fifth decision in both modes at each
       loop timing and expects exactly one more decision, with run and eoc a bit cycle late (72
       checks); the earlier design, given the same restore, fails that expectation with ten decisions

The reviewer also found that Verilator's lint with -Wall stops on two unused bits of the gated clocks
(decide_clock[3:0] and step_clock[3:0]). The direct capacitors use their gated clocks only inside the
pointer, so the two arrays are waived for that warning where they are declared, and the cosim wrapper
with the design passes ``verilator --lint-only -Wall -Wno-DECLFILENAME``. Moving the gates into a module
of their own cleared the warning as well but drew 11.89 against 11.53 pJ a conversion in four-step
mode. report_power with the constraints' clocks loaded counts the clock nets at the
162 ns period and gives about 42 pJ, so the energy is taken from the gate-level run's activity alone, as
``benches/logic_power.py`` does.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - code[9:1] were latches of the select flags, opened by the tenth decision's clock through one more
       gate. A ready runt at the tenth decision of 0.209 to 0.259 ns at typical (0.332 to 0.417 ns at
       slow, 0.146 to 0.174 ns at fast, or 0.5 ns reaching only 0.68 V) clocked finished and code[0] but
       opened the latches too briefly, so run fell with code[9:1] on the previous result (1023 read as
       31). The flip-flops of the reviewed version showed no such band at any corner.
     - wrong code, on a runt in a band 30 to 90 ps wide
     - code[9:1] are flip-flops again, code[9:5] on the same gated clock as finished and code[4:1] on the
       second gate, as in the reviewed version. The four-step logic energy rose from 11.53 to 11.69 pJ.
     - the reviewer's bisection of the runt's width and height on the transistor-level cone, run on the
       reviewed version and on the latches; it was not repeated on the final netlist, whose result path
       has the reviewed version's structure
   * - 25
     - A stray ready across the falling hold, with the code latches still open because passed[0] was
       set, let the cleared select flags through before the latches closed, so the code of a finished
       conversion became 1 after eoc (8 of 16 cases at each corner in the gate-level run with SDF).
     - minor, destroys the result after eoc on a stray ready across the clear
     - The flip-flops of finding 24, which hold the code through the clear.
     - the reviewer's gate-level run of the stray across the clear, which kept the code in all 16 cases
       on the reviewed version's flip-flops
   * - 26
     - The exception that holds the pointer flip-flops' paths to the outputs to the 45.83 ns before ready
       rises again covered restore, which the new schedule moves with passed[8], [7], [5], [4] and [3] at
       five of its six edges, so a late restore edge would still have met the constraints.
     - minor
     - The exception names the way enables, run, eoc and code, and restore keeps the 2 ns budget of the
       outputs.
     - flow_setup in the flow bench, which times passed to restore against 2 ns

Review of the built specification
---------------------------------

The landed macro, with every row met as the project then counted it, was read as netlists, layout
scripts, model and run folders of a clean-clone run of ``.ci/run``, and the model's energy network and
the extracted generator were rerun at three corners. Findings L1 to L7 came from that reading. Each
figure below names the run that printed it; ``signoff sim`` runs are of ``signoff/midstep_sar.toml``
unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The saving counted vref, the vddd transistors and the sequencer instances, while the
       specification counts the sequencers' supply, which is the whole vddd rail with the SAR register
       on it. On that count the landed design gave 45.90 against 52.09 pJ at typ, a saving of 11.9 %,
       and the register alone drew 23.43 pJ in clock trees, enable latches, flip-flops and resizer
       buffers.
     - blocks save_energy
     - The energy bench counts vref, the vddd transistors and every instance of the routed control
       netlist with its leakage, in both modes over the same eight levels, and prints each part and
       the logic's split by cell class. The control logic lost its clock trees, enable latches and
       unneeded buffers (findings 22 to 26), from 26.66 to 11.69 pJ in four-step mode.
     - the energy bench (save_energy, save_energy_stretch, sip_power); the saving was 22.43 % at typ
       (29.32 against 37.79 pJ) in the clean-clone run of ``.ci/run`` on commit fb0af95, and 22.74 and
       19.02 % at slow and fast (``signoff sim ... energy --corner slow`` and ``--corner fast``)
   * - L2
     - The generator gave away about 5 pJ of what ideal taps save, and generator_settle, which reads
       the taps at the end of a conversion, could not see the taps move by 9 to 11 % (v3q, vhalf) and
       25 to 30 % (v1q) during the b256 steps.
     - degrades save_energy
     - The generator bench prints each tap's largest excursion during the conversions beside
       generator_settle. The tanks, restore schedule, switches and bootstraps were resized for energy
       with the model, then run on transistors. The four-step vref and vddd parts came to 16.19 and
       1.436 pJ at typ (``signoff sim ... energy --corner typ``), 2.66 pJ above the model's 14.97 pJ
       with ideal taps (``signoff sim ... model --corner typ``), so the aim of 2 pJ is missed by
       0.66 pJ. The generator grew from 0.181 to 0.2436 mm2.
     - generator bench (excursions, generator_settle), model bench (ideal and built energies), energy
       bench
   * - L3
     - The model's vddd part was 3.45 pJ at typ against 2.68 pJ on transistors, and agree compared one
       conversion, where vref dominates.
     - hides a model error
     - The model gave every MOS one gate capacitance, taken with its channel on the rail, as fixed
       capacitors to drain and source, so switches whose channels sit at a tap read up to 45 % high.
       A gate now has its overlap to drain and source at all times and a channel charge that follows
       the channel's level while the device conducts. The model bench converts codes 160, 480 and 864 after a settling conversion on
       transistors at every corner, and prints the vref and vddd errors of each beside agree. At typ
       the vddd part is 1.484 against 1.436 pJ (+3.3 %) and the vref part within 1.4 %.
     - model bench (agree and the per-conversion errors); tests/test_model.py
   * - L4
     - The generator's interlock watched the nmos lines only, with 0.25 ns of margin at slow against a
       bootstrapped gate line that thick-oxide devices pull down. With the thick-oxide devices slow and
       the thin-oxide fast, vhalf would short to vss.
     - can short a tap at a crossing
     - Each phase waits for the other phase's gate lines themselves, through a thick-oxide sense in its
       nor. The non-overlap of the phases' switch gates is the project's row generator_non_overlap (at
       least 1 ns) at every corner. The crossings configuration runs the generator with the thick-oxide
       devices at the process opposite to the thin-oxide ones at the ss and ff crossings (``make
       crossings``), where the kit's separate thick-oxide library allows it. The smallest non-overlap
       is 2.98, 3.98 and 2.67 ns at typ, slow and fast, and 1.90 ns at ff, 1.32 V and -20 C with the
       thick-oxide devices at ss (``signoff sim signoff/crossings/crossings.toml generator_opposed
       --corner ff_cold_high``).
     - generator bench (generator_non_overlap), generator_opposed in the crossings configuration
   * - L5
     - The comparator's input pair put only inp's fingers at the ends of its row, beside the well
       edge, where well-proximity and diffusion-length shifts, which extraction does not model, would
       add offset.
     - degrades match in silicon
     - Two dummies stand at each end of the pair's row, so both devices' fingers see the same
       surroundings. The comparator stays DRC and LVS clean, its area is 1868.4 um2, and its decision
       at 1 mV takes 13.7 ns at typ.
     - ``signoff run signoff/comparator.toml`` (DRC, LVS, decide, the planted crossed gate); the offset
       bench on the extracted comparator (match)
   * - L6
     - CI took 49 to 52 minutes on eight cores and about 195 CPU minutes, and the planted model fault
       reran the model bench at three corners.
     - blocks landings on a smaller machine
     - The planted low way is caught by the settling bench (row settle), 43 CPU seconds over three
       corners, the model's block decks are plain decks in benches/, and ``.ci/run`` prints the time of
       each step. The offset bench's servo takes 33 cycles a seed in place of 52. The rows' whole-ADC
       conversions on transistors still take most of the time. The clean-clone run of ``.ci/run`` on
       commit a81dfdc took 28 min 57 s on eight cores, within the aim of 30 minutes, and 190 CPU
       minutes, which misses the aim of 120 and stands on the pending list.
     - the time printed by ``.ci/run`` for each configuration
   * - L7
     - The printed DNL estimate sqrt(2^N) sigma_u is that of a conventional 1024-unit array, not of two
       monotonic arrays of 512 units.
     - minor
     - The model prints sqrt(2^(N-2)) sigma_u, derived in the model where it is computed, 0.0195 LSB at
       typ against 0.0213 LSB over 100 draws of both arrays in the model bench.
     - test_dnl_estimate_against_the_draws in tests/test_model.py
   * - L8
     - The last five decisions lie below vref/32, where offset grows unmeasured, so resolve_stretch fails
       at fast, and resolve at common mode vref/2 + 50 mV.
     - overstated datasheet
     - Documents state both, with inputs at exactly vref/2.
     - runs outside CI
