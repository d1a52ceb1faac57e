midstep-sar conversion from power-up, four-step mode, three inputs at code centres
.include $ROOT/ip/dac_side.spice
.include $ROOT/ip/midstep_sar.spice
.include $ROOT/benches/adc_frame.spice
.param one_step_level=0

* codes 700, 300 and 512, one for each conversion
.param lsb={vref/512}
.param d1={(700+0.5-512)*lsb} d2={(300+0.5-512)*lsb} d3={(512+0.5-512)*lsb}
* inputs rise with the supplies, so the circuit starts from a solved point with every node at 0 V
vinp inp_s 0 pwl(0 0 0.2u {vref/2+d1/2} 7u {vref/2+d1/2} 7.01u {vref/2+d2/2} 15u {vref/2+d2/2} 15.01u {vref/2+d3/2})
vinn inn_s 0 pwl(0 0 0.2u {vref/2-d1/2} 7u {vref/2-d1/2} 7.01u {vref/2-d2/2} 15u {vref/2-d2/2} 15.01u {vref/2-d3/2})

.tran 5n 21.8u
.meas tran topp_min min v(xadc.topp) from=1u to=21.8u
.meas tran topn_min min v(xadc.topn) from=1u to=21.8u
.meas tran top_min_v param='min(topp_min, topn_min)'
* first conversion after power-up; run also pulses while reset is released before the first sample
.meas tran t_first trig v(xadc.run) val={vdd/2} rise=1 td=2.4u targ v(xadc.ready) val={vdd/2} rise=1 td=2.4u
.meas tran first_decision_ns param='t_first*1e9'

.control
set num_threads=1
save v(sample) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(inp_s) v(inn_s) v(rst_n) v(one_step) v(xadc.hold) v(xadc.ready) v(xadc.quarter) v(xadc.outp) v(xadc.topp) v(xadc.topn) v(xadc.run)
run
wrdata conversion.dat v(sample) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(inp_s) v(inn_s) v(rst_n) v(one_step) v(xadc.hold) v(xadc.ready) v(xadc.quarter) v(xadc.outp)
quit
.endc
.end
