midstep-sar conversions just either side of mid-scale, four-step mode
.include $ROOT/ip/dac_side.spice
.include $ROOT/ip/midstep_sar.spice
.include $ROOT/benches/adc_frame.spice
.param one_step_level=0

* codes 511 and 512, where top-plate leakage at fast and hot compresses the code most
.param lsb={vref/512}
.param d1={(511+0.5-512)*lsb} d2={(512+0.5-512)*lsb}
* inputs rise with the supplies, so the circuit starts from a solved point with every node at 0 V
vinp inp_s 0 pwl(0 0 0.2u {vref/2+d1/2} 7u {vref/2+d1/2} 7.01u {vref/2+d2/2})
vinn inn_s 0 pwl(0 0 0.2u {vref/2-d1/2} 7u {vref/2-d1/2} 7.01u {vref/2-d2/2})

.tran 5n 13.8u
.meas tran topp_min min v(xadc.topp) from=1u to=13.8u
.meas tran topn_min min v(xadc.topn) from=1u to=13.8u
.meas tran top_min_v param='min(topp_min, topn_min)'

.control
set num_threads=1
save v(sample) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(inp_s) v(inn_s) v(rst_n) v(one_step) v(xadc.hold) v(xadc.ready) v(xadc.quarter) v(xadc.outp) v(xadc.topp) v(xadc.topn) 
run
wrdata conversion.dat v(sample) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(inp_s) v(inn_s) v(rst_n) v(one_step) v(xadc.hold) v(xadc.ready) v(xadc.quarter) v(xadc.outp)
quit
.endc
.end
