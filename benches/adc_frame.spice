* bench frame around midstep_sar: supplies, clocks, reset and output loads
* needs .param one_step_level (0 or 1) and the input nodes inp_s and inn_s

* supplies from zero at power-up, 100 nF at each source, 1 ohm of routing
vvdda vdda_s 0 pwl(0 0 0.2u {vdd})
vvddd vddd_s 0 pwl(0 0 0.2u {vdd})
vvref vref_s 0 pwl(0 0 0.2u {vref})
cvdda vdda_s 0 100n
cvddd vddd_s 0 100n
cvref vref_s 0 100n
rvdda vdda_s vdda 1
rvddd vddd_s vddd 1
rvref vref_s vref 1

* clocks and static pins through 50 ohm with 0.2 ns edges
vsample sample_s 0 pulse(0 {vdd} 1u 0.2n 0.2n 1.5u 8u)
rsample sample_s sample 50
vrst rst_s 0 pwl(0 0 0.5u 0 0.5002u {vdd})
rrst rst_s rst_n 50
vone one_s 0 {one_step_level*vdd}
rone one_s one_step 50

* inputs through 1 kOhm
rinp inp_s inp 1k
rinn inn_s inn 1k

xadc vdda vddd vref 0 inp inn sample rst_n one_step
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc midstep_sar

* next stage: a register input on each output
ccode9 code9 0 5f
ccode8 code8 0 5f
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
ceoc eoc 0 5f
