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
     - sampling bench (lag at five levels and its spread); the model is not built yet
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
     - generator bench at slow; the model is not built yet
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
     - logic smoke test in ngspice, which shows the order in RTL only; the gate-level run of the routed
       netlist with annotated delays is not built yet and stands under flow in signoff/pending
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
