.subckt delay_line ready run quarter clk vdda vss

* run input
xrun_p run_n run vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrun_n run_n run vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* first stage, starved nor of ready and run_n
* every starving device has its gate on a rail, so the line needs no bias and starts with the supply
xs1_sp s1_top vss vdda vdda sg13_lv_pmos w=0.15u l=6.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ shorter than the later stages to make up for the series pmos
xs1_pr s1_mid ready s1_top vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs1_pn stage1 run_n s1_mid vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs1_nr stage1 ready s1_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs1_nn stage1 run_n s1_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs1_sn s1_foot vdda vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long channel sets the discharge current
xs1_cap stage1 vss cap_cmim w=4.4u l=4.4u $ larger than stages 3 and 4, which drive the slower clock buffer, to centre the quarter tap

* stage 2
xs2_sp s2_top vss vdda vdda sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ charge current near the nmos discharge current
xs2_p stage2 stage1 s2_top vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs2_n stage2 stage1 s2_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2_sn s2_foot vdda vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2_cap stage2 vss cap_cmim w=4.4u l=4.4u

* quarter tap
xq1_p quarter_n stage2 vdda vdda sg13_lv_pmos w=0.45u l=1u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ long channel limits the crowbar current on the slow ramp
xq1_n quarter_n stage2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xq2_p quarter quarter_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xq2_n quarter quarter_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stage 3
xs3_sp s3_top vss vdda vdda sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs3_p stage3 stage2 s3_top vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs3_n stage3 stage2 s3_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs3_sn s3_foot vdda vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs3_cap stage3 vss cap_cmim w=3.7u l=3.7u

* stage 4
xs4_sp s4_top vss vdda vdda sg13_lv_pmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs4_p stage4 stage3 s4_top vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs4_n stage4 stage3 s4_foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs4_sn s4_foot vdda vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs4_cap stage4 vss cap_cmim w=3.7u l=3.7u

* clock output
xc1_p clk_n stage4 vdda vdda sg13_lv_pmos w=0.45u l=1u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ long channel limits the crowbar current on the slow ramp
xc1_n clk_n stage4 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xc2_p clk clk_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the tail switch and four reset gates
xc2_n clk clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends delay_line
