.subckt step_generator vref v3q vhalf v1q restore vddd vss

* input inverters
xrin_up restore_b restore vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrin_dn restore_b restore vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrbuf_up restore_t restore_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrbuf_dn restore_t restore_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* non-overlapping phases
* each nor waits for the other phase's nmos line, which falls last, so no switch pair ever shorts two taps
* phase a follows restore high, phase b restore low
xnora_up1 nora_mid restore_b vddd vddd sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnora_up2 phase_a nline_b nora_mid vddd sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnora_dn1 phase_a restore_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnora_dn2 phase_a nline_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnorb_up1 norb_mid restore_t vddd vddd sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnorb_up2 phase_b nline_a norb_mid vddd sg13_lv_pmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnorb_dn1 phase_b restore_t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnorb_dn2 phase_b nline_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* line drivers
* pline low and nline high while the phase is on
xpa_up pline_a phase_a vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xpa_dn pline_a phase_a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xna_up nline_a pline_a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xna_dn nline_a pline_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpb_up pline_b phase_b vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xpb_dn pline_b phase_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnb_up nline_b pline_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb_dn nline_b pline_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bootstraps
* the gate line rides on vhalf plus vddd, so the nmos switches at 0.5 V keep a full vddd of drive at ss
xboost_a boost_top_a boost_bottom_a cap_cmim w=10u l=10u
xbpre_a boost_top_a gate_a vddd boost_top_a sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbtop_a gate_a pline_a boost_top_a boost_top_a sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbgate_a gate_a pline_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbbot_a boost_bottom_a pline_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbhalf_a boost_bottom_a gate_a vhalf vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xboost_b boost_top_b boost_bottom_b cap_cmim w=10u l=10u
xbpre_b boost_top_b gate_b vddd boost_top_b sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbtop_b gate_b pline_b boost_top_b boost_top_b sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbgate_b gate_b pline_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbbot_b boost_bottom_b pline_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbhalf_b boost_bottom_b gate_b vhalf vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* stage 1, vhalf between vref and vss
* flying bottom plates sit on the lower terminal, whose charge comes from the cheaper tap
xfly1 fly1_top fly1_bottom cap_cmim w=146u l=146u
xtank_half vhalf vss cap_cmim w=146u l=146u
* 8 um: 2.9 kohm um at 1 V in ss
xs1_ref fly1_top pline_a vref vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 4 um on the boosted line: about 1.1 kohm um at 0.5 V in ss
xs1_bottom_half fly1_bottom gate_a vhalf vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs1_top_half fly1_top gate_b vhalf vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs1_bottom_low fly1_bottom nline_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* stage 2, v1q between vhalf and vss
* both stage 2 converters run in antiphase to stage 1, so the last restore edge does not copy an unsettled vhalf into v1q
xfly2 fly2_top fly2_bottom cap_cmim w=146u l=146u
xtank_1q v1q vss cap_cmim w=146u l=146u
xs2_top_half fly2_top gate_b vhalf vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 6 um: 2.3 kohm um at 0.25 V in ss
xs2_bottom_1q fly2_bottom nline_b v1q vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs2_top_1q fly2_top nline_a v1q vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs2_bottom_low fly2_bottom nline_a vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* stage 2, v3q between vref and vhalf
xfly3 fly3_top fly3_bottom cap_cmim w=146u l=146u
xtank_3q v3q vss cap_cmim w=146u l=146u
xs3_ref fly3_top pline_b vref vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 16 um: 8.3 kohm um at 0.75 V in ss
xs3_bottom_3q fly3_bottom pline_b v3q vddd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xs3_top_3q fly3_top pline_a v3q vddd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xs3_bottom_half fly3_bottom gate_a vhalf vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* flying bottom plates to substrate
* estimate for a 146 um metal5 plate, which the cap_cmim model leaves out, until the block is extracted
cpar1 fly1_bottom vss 0.16p
cpar2 fly2_bottom vss 0.16p
cpar3 fly3_bottom vss 0.16p

.ends step_generator
