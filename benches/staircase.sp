midstep-sar staircase of eight levels at code centres through 1 kOhm, four-step mode
.include $ROOT/ip/dac_side.spice
.include $ROOT/ip/midstep_sar.spice
.include $ROOT/benches/adc_frame.spice
.param one_step_level=0

* codes 64 to 960 in steps of 128, so plus and minus one eighth of full scale are among them
.param lsb={vref/512}
* inputs rise with the supplies, so the circuit starts from a solved point with every node at 0 V
vinp inp_s 0 pwl(0 0 0.2u {vref/2+(64+0.5-512)*lsb/2}
+ 7u {vref/2+(64+0.5-512)*lsb/2} 7.01u {vref/2+(192+0.5-512)*lsb/2}
+ 15u {vref/2+(192+0.5-512)*lsb/2} 15.01u {vref/2+(320+0.5-512)*lsb/2}
+ 23u {vref/2+(320+0.5-512)*lsb/2} 23.01u {vref/2+(448+0.5-512)*lsb/2}
+ 31u {vref/2+(448+0.5-512)*lsb/2} 31.01u {vref/2+(576+0.5-512)*lsb/2}
+ 39u {vref/2+(576+0.5-512)*lsb/2} 39.01u {vref/2+(704+0.5-512)*lsb/2}
+ 47u {vref/2+(704+0.5-512)*lsb/2} 47.01u {vref/2+(832+0.5-512)*lsb/2}
+ 55u {vref/2+(832+0.5-512)*lsb/2} 55.01u {vref/2+(960+0.5-512)*lsb/2})
vinn inn_s 0 pwl(0 0 0.2u {vref/2-(64+0.5-512)*lsb/2}
+ 7u {vref/2-(64+0.5-512)*lsb/2} 7.01u {vref/2-(192+0.5-512)*lsb/2}
+ 15u {vref/2-(192+0.5-512)*lsb/2} 15.01u {vref/2-(320+0.5-512)*lsb/2}
+ 23u {vref/2-(320+0.5-512)*lsb/2} 23.01u {vref/2-(448+0.5-512)*lsb/2}
+ 31u {vref/2-(448+0.5-512)*lsb/2} 31.01u {vref/2-(576+0.5-512)*lsb/2}
+ 39u {vref/2-(576+0.5-512)*lsb/2} 39.01u {vref/2-(704+0.5-512)*lsb/2}
+ 47u {vref/2-(704+0.5-512)*lsb/2} 47.01u {vref/2-(832+0.5-512)*lsb/2}
+ 55u {vref/2-(832+0.5-512)*lsb/2} 55.01u {vref/2-(960+0.5-512)*lsb/2})

* between conversions a 5 ns step gives the figures of a 1 ns one (note "Time steps of the whole-ADC decks")
.tran 5n 65.2u

.control
set num_threads=1
save v(sample) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(inp_s) v(inn_s) v(rst_n) v(one_step) v(xadc.hold) v(xadc.ready) v(xadc.quarter) v(xadc.outp)
run
wrdata staircase.dat v(sample) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(inp_s) v(inn_s) v(rst_n) v(one_step) v(xadc.hold) v(xadc.ready) v(xadc.quarter) v(xadc.outp)
quit
.endc
.end
