cosim smoke run of sar_control, one conversion in each mode
* four-step conversion of code 717 from 200 ns, one-step conversion of code 306 from 3000 ns,
* bit cycle of 220 ns with ready high for 105 ns and quarter 50 ns behind ready or not run

vrst_n rst_n 0 pwl(0 0 50n 0 50.2n 1.2)
vone_step one_step 0 pwl(0 0 2800n 0 2800.2n 1.2)
vsample sample 0 pwl(0 1.2 200n 1.2 200.2n 0 2700n 0 2700.2n 1.2 3000n 1.2 3000.2n 0 5500n 0 5500.2n
+ 1.2)
vhold hold 0 pwl(0 0 210n 0 210.2n 1.2 2702n 1.2 2702.2n 0 3010n 0 3010.2n 1.2 5502n 1.2 5502.2n 0)
vready ready 0 pwl(0 0 330n 0 330.2n 1.2 435n 1.2 435.2n 0 550n 0 550.2n 1.2 655n 1.2 655.2n 0 770n
+ 0 770.2n 1.2 875n 1.2 875.2n 0 990n 0 990.2n 1.2 1095n 1.2 1095.2n 0 1210n 0 1210.2n 1.2 1315n 1.2
+ 1315.2n 0 1430n 0 1430.2n 1.2 1535n 1.2 1535.2n 0 1650n 0 1650.2n 1.2 1755n 1.2 1755.2n 0 1870n 0
+ 1870.2n 1.2 1975n 1.2 1975.2n 0 2090n 0 2090.2n 1.2 2195n 1.2 2195.2n 0 2310n 0 2310.2n 1.2 2320n
+ 1.2 2320.2n 0 3130n 0 3130.2n 1.2 3235n 1.2 3235.2n 0 3350n 0 3350.2n 1.2 3455n 1.2 3455.2n 0
+ 3570n 0 3570.2n 1.2 3675n 1.2 3675.2n 0 3790n 0 3790.2n 1.2 3895n 1.2 3895.2n 0 4010n 0 4010.2n
+ 1.2 4115n 1.2 4115.2n 0 4230n 0 4230.2n 1.2 4335n 1.2 4335.2n 0 4450n 0 4450.2n 1.2 4555n 1.2
+ 4555.2n 0 4670n 0 4670.2n 1.2 4775n 1.2 4775.2n 0 4890n 0 4890.2n 1.2 4995n 1.2 4995.2n 0 5110n 0
+ 5110.2n 1.2 5120n 1.2 5120.2n 0)
vquarter quarter 0 pwl(0 1.2 260n 1.2 260.2n 0 380n 0 380.2n 1.2 485n 1.2 485.2n 0 600n 0 600.2n 1.2
+ 705n 1.2 705.2n 0 820n 0 820.2n 1.2 925n 1.2 925.2n 0 1040n 0 1040.2n 1.2 1145n 1.2 1145.2n 0
+ 1260n 0 1260.2n 1.2 1365n 1.2 1365.2n 0 1480n 0 1480.2n 1.2 1585n 1.2 1585.2n 0 1700n 0 1700.2n
+ 1.2 1805n 1.2 1805.2n 0 1920n 0 1920.2n 1.2 2025n 1.2 2025.2n 0 2140n 0 2140.2n 1.2 2245n 1.2
+ 2245.2n 0 2360n 0 2360.2n 1.2 3060n 1.2 3060.2n 0 3180n 0 3180.2n 1.2 3285n 1.2 3285.2n 0 3400n 0
+ 3400.2n 1.2 3505n 1.2 3505.2n 0 3620n 0 3620.2n 1.2 3725n 1.2 3725.2n 0 3840n 0 3840.2n 1.2 3945n
+ 1.2 3945.2n 0 4060n 0 4060.2n 1.2 4165n 1.2 4165.2n 0 4280n 0 4280.2n 1.2 4385n 1.2 4385.2n 0
+ 4500n 0 4500.2n 1.2 4605n 1.2 4605.2n 0 4720n 0 4720.2n 1.2 4825n 1.2 4825.2n 0 4940n 0 4940.2n
+ 1.2 5045n 1.2 5045.2n 0 5160n 0 5160.2n 1.2)
voutp outp 0 pwl(0 0 548n 0 548.2n 1.2 650n 1.2 650.2n 0 1208n 0 1208.2n 1.2 1310n 1.2 1310.2n 0
+ 1428n 0 1428.2n 1.2 1530n 1.2 1530.2n 0 2088n 0 2088.2n 1.2 2190n 1.2 2190.2n 0 3128n 0 3128.2n
+ 1.2 3230n 1.2 3230.2n 0 3568n 0 3568.2n 1.2 3670n 1.2 3670.2n 0 3788n 0 3788.2n 1.2 3890n 1.2
+ 3890.2n 0 4448n 0 4448.2n 1.2 4550n 1.2 4550.2n 0 4668n 0 4668.2n 1.2 4770n 1.2 4770.2n 0 5108n 0
+ 5108.2n 1.2 5115n 1.2 5115.2n 0)

aadc [rst_n one_step sample hold ready quarter outp] [d_rst_n d_one_step d_sample d_hold d_ready
+ d_quarter d_outp] bridge_in
adut [d_rst_n d_one_step d_sample d_hold d_ready d_quarter d_outp] [d_run d_restore d_eoc d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ref_p8 d_ref_p7 d_ref_p6
+ d_ref_p5 d_ref_p4 d_ref_p3 d_ref_p2 d_ref_p1 d_ref_p0 d_q3_p8 d_q3_p7 d_q3_p6 d_q3_p5 d_q3_p4
+ d_half_p8 d_half_p7 d_half_p6 d_half_p5 d_half_p4 d_q1_n_p8 d_q1_n_p7 d_q1_n_p6 d_q1_n_p5
+ d_q1_n_p4 d_low_n_p8 d_low_n_p7 d_low_n_p6 d_low_n_p5 d_low_n_p4 d_low_n_p3 d_low_n_p2 d_low_n_p1
+ d_low_n_p0 d_ref_d_p d_ref_n8 d_ref_n7 d_ref_n6 d_ref_n5 d_ref_n4 d_ref_n3 d_ref_n2 d_ref_n1
+ d_ref_n0 d_q3_n8 d_q3_n7 d_q3_n6 d_q3_n5 d_q3_n4 d_half_n8 d_half_n7 d_half_n6 d_half_n5 d_half_n4
+ d_q1_n_n8 d_q1_n_n7 d_q1_n_n6 d_q1_n_n5 d_q1_n_n4 d_low_n_n8 d_low_n_n7 d_low_n_n6 d_low_n_n5
+ d_low_n_n4 d_low_n_n3 d_low_n_n2 d_low_n_n1 d_low_n_n0 d_ref_d_n] control
adac [d_run d_restore d_eoc d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 d_ref_p8 d_ref_p7 d_ref_p6 d_ref_p5 d_ref_p4 d_ref_p3 d_ref_p2 d_ref_p1 d_ref_p0 d_q3_p8
+ d_q3_p7 d_q3_p6 d_q3_p5 d_q3_p4 d_half_p8 d_half_p7 d_half_p6 d_half_p5 d_half_p4 d_q1_n_p8
+ d_q1_n_p7 d_q1_n_p6 d_q1_n_p5 d_q1_n_p4 d_low_n_p8 d_low_n_p7 d_low_n_p6 d_low_n_p5 d_low_n_p4
+ d_low_n_p3 d_low_n_p2 d_low_n_p1 d_low_n_p0 d_ref_d_p d_ref_n8 d_ref_n7 d_ref_n6 d_ref_n5 d_ref_n4
+ d_ref_n3 d_ref_n2 d_ref_n1 d_ref_n0 d_q3_n8 d_q3_n7 d_q3_n6 d_q3_n5 d_q3_n4 d_half_n8 d_half_n7
+ d_half_n6 d_half_n5 d_half_n4 d_q1_n_n8 d_q1_n_n7 d_q1_n_n6 d_q1_n_n5 d_q1_n_n4 d_low_n_n8
+ d_low_n_n7 d_low_n_n6 d_low_n_n5 d_low_n_n4 d_low_n_n3 d_low_n_n2 d_low_n_n1 d_low_n_n0 d_ref_d_n]
+ [run restore eoc code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ref_p8 ref_p7 ref_p6
+ ref_p5 ref_p4 ref_p3 ref_p2 ref_p1 ref_p0 q3_p8 q3_p7 q3_p6 q3_p5 q3_p4 half_p8 half_p7 half_p6
+ half_p5 half_p4 q1_n_p8 q1_n_p7 q1_n_p6 q1_n_p5 q1_n_p4 low_n_p8 low_n_p7 low_n_p6 low_n_p5
+ low_n_p4 low_n_p3 low_n_p2 low_n_p1 low_n_p0 ref_d_p ref_n8 ref_n7 ref_n6 ref_n5 ref_n4 ref_n3
+ ref_n2 ref_n1 ref_n0 q3_n8 q3_n7 q3_n6 q3_n5 q3_n4 half_n8 half_n7 half_n6 half_n5 half_n4 q1_n_n8
+ q1_n_n7 q1_n_n6 q1_n_n5 q1_n_n4 low_n_n8 low_n_n7 low_n_n6 low_n_n5 low_n_n4 low_n_n3 low_n_n2
+ low_n_n1 low_n_n0 ref_d_n] bridge_out

.model bridge_in adc_bridge in_low=0.4 in_high=0.8 rise_delay=0.3n fall_delay=0.3n
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=0.2n t_fall=0.2n
.model control d_cosim simulation="../rtl/sar_control_cosim.so" delay=0.1n

.control
set num_threads=1
tran 0.5n 5600n
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt v(rst_n) v(one_step) v(sample) v(hold) v(ready) v(quarter) v(outp) v(run)
+ v(restore) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(ref_p8) v(ref_p7) v(ref_p6) v(ref_p5) v(ref_p4) v(ref_p3) v(ref_p2) v(ref_p1) v(ref_p0)
+ v(q3_p8) v(q3_p7) v(q3_p6) v(q3_p5) v(q3_p4) v(half_p8) v(half_p7) v(half_p6) v(half_p5)
+ v(half_p4) v(q1_n_p8) v(q1_n_p7) v(q1_n_p6) v(q1_n_p5) v(q1_n_p4) v(low_n_p8) v(low_n_p7)
+ v(low_n_p6) v(low_n_p5) v(low_n_p4) v(low_n_p3) v(low_n_p2) v(low_n_p1) v(low_n_p0) v(ref_d_p)
+ v(ref_n8) v(ref_n7) v(ref_n6) v(ref_n5) v(ref_n4) v(ref_n3) v(ref_n2) v(ref_n1) v(ref_n0) v(q3_n8)
+ v(q3_n7) v(q3_n6) v(q3_n5) v(q3_n4) v(half_n8) v(half_n7) v(half_n6) v(half_n5) v(half_n4)
+ v(q1_n_n8) v(q1_n_n7) v(q1_n_n6) v(q1_n_n5) v(q1_n_n4) v(low_n_n8) v(low_n_n7) v(low_n_n6)
+ v(low_n_n5) v(low_n_n4) v(low_n_n3) v(low_n_n2) v(low_n_n1) v(low_n_n0) v(ref_d_n)
quit
.endc
.end
