# midstep-sar

midstep-sar is a 10-bit differential SAR ADC hard macro in IHP SG13G2 for the sensor channel of a
wearable patch. It converts at 125 kS/s from a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C) against a
1.0 V reference from the board. Its main figure is the DAC energy per conversion. The DAC switches
monotonically, and the five largest capacitors of each side are discharged in four steps through taps
at 3vref/4, vref/2 and vref/4 that an on-chip switched-capacitor generator holds. The charge that the
arrays hand to the taps is pushed back into the reference. A static pin forces one-step discharge, which
serves only as the energy baseline.

```
 inp --[input ways, bootstrapped]--+                                         +-- topp --+
                                   |-- cap_array p (b256..b1, dummy) --------+           |
 vref v3q vhalf v1q vss --[bottom_switch5 x5, bottom_switch2 x5]             |      comparator -- ready_detector -- ready
          ^                                                                  |           |                            |
    step_generator <-- restore                      sample_switch -----------+  top      |            delay_line <----+
                                                    (top switches, bootstraps)   plates  +-- clk <-- (quarter, clk)
 inn --[input ways, bootstrapped]-- cap_array n (mirror of side p) ---------------- topn
 sar_control: ready, quarter, outp, hold -> way enables, run, restore, eoc, code
```

The analog blocks are hand-written SPICE subcircuits in `ip/`, one a file, on the kit's sg13_lv MOS,
cap_cmim and rhigh devices. The arrays and the two levels above the leaf blocks (`dac_side`,
`midstep_sar`) are regular netlists written by `ip/gen_cap_array.py` and `ip/gen_top.py`. The control
logic is one SystemVerilog design, `rtl/sar_control.sv`, which acts in ngspice through d_cosim and
Verilator. The datasheet is `doc/datasheet.rst`.

## Results

Every figure comes from the transistors of the whole schematic (no layout is drawn yet) in ngspice, in
the run named beside it. `signoff sim` is the project's sign-off command run on one bench and corner.

RESULTS_TABLE

## Getting started

On a fresh machine with the tools listed below, this runs one conversion bench at the typical corner
(three conversions from power-up, about 9 minutes on one core):

```
make conversion
```

and this runs the tests:

```
make test
```

Both install the Python packages of `requirements.txt` and build the control logic first.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Yosys, Icarus Verilog, OpenSTA (`sta`),
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the
sign-off command that judges every figure against the specification. `signoff run
signoff/midstep_sar.toml` ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | leaf subcircuits, the generated array and top levels with their scripts |
| `rtl/` | control logic and its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches (energy, logic power) |
| `midstep/` | measurement code (codes, endpoint fit, energy, end-of-conversion margin) |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table and design notes |
