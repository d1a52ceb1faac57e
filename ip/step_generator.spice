.subckt step_generator vref v3q vhalf v1q restore vddd vss

* input inverters
xrin_up restore_b restore vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrin_dn restore_b restore vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrbuf_up restore_t restore_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xrbuf_dn restore_t restore_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* non-overlapping phases
* phase a follows restore high, phase b restore low
* each phase waits until the other phase's nline and bootstrapped gate line are down, and nline falls
* only after pline has risen past its inverter, so every switch line of the other phase is off
* the sense of the gate line is thick-oxide because the line reaches vhalf plus vddd
* the weak pull-ups let the sense hold the phase off until the gate line is near its threshold, and
* their slow charge of the phase node and its wiring is the margin, 1.8 ns or more at every corner and
* crossing on the drawn layout
xnora_up1 nora_mid restore_b vddd vddd sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnora_up2 phase_a nline_b nora_mid vddd sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnora_dn1 phase_a restore_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnora_dn2 phase_a nline_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnora_dn3 phase_a gate_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnorb_up1 norb_mid restore_t vddd vddd sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnorb_up2 phase_b nline_a norb_mid vddd sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnorb_dn1 phase_b restore_t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnorb_dn2 phase_b nline_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnorb_dn3 phase_b gate_a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* line drivers
* pline low and nline high while the phase is on
xpa_up pline_a phase_a vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xpa_dn pline_a phase_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xna_up nline_a pline_a vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xna_dn nline_a pline_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpb_up pline_b phase_b vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xpb_dn pline_b phase_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnb_up nline_b pline_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnb_dn nline_b pline_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bootstraps
* the gate line rides on vhalf plus vddd, so the nmos switches at 0.5 V keep a full vddd of drive at ss
* the lines reach 1.81 V at 1.32 V and -20 C, past the 1.6 V of sg13_lv, so xbtop and xbgate are thick-oxide
* xbgate is 1 um, twice its earlier width, so at ss the line is below 0.25 V within 1.1 ns of pline turning
* the pmos switches off
xboost_a boost_top_a boost_bottom_a cap_cmim w=10u l=10u
xbpre_a boost_top_a gate_a vddd boost_top_a sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbtop_a gate_a pline_a boost_top_a boost_top_a sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbgate_a gate_a pline_a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbbot_a boost_bottom_a pline_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbhalf_a boost_bottom_a gate_a vhalf vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xboost_b boost_top_b boost_bottom_b cap_cmim w=10u l=10u
xbpre_b boost_top_b gate_b vddd boost_top_b sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbtop_b gate_b pline_b boost_top_b boost_top_b sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbgate_b gate_b pline_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbbot_b boost_bottom_b pline_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbhalf_b boost_bottom_b gate_b vhalf vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* stage 1, vhalf between vref and vss
* flying capacitors have their bottom plate on the upper terminal, so its substrate parasitic hands charge down to the lower tap
* each tank is 25 units, the largest that the kit's layout generator draws, and the stage 1 flying capacitor
* is two of them, because every charge that the taps return to vref passes through it
* its second half has the bottom plate on vhalf's side, so the two plates' parasitics hand vhalf as much
* charge as they take from it; a third array cost more in plate parasitic than its charge sharing saved
xfly1_1 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_2 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_3 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_4 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_5 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_6 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_7 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_8 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_9 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_10 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_11 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_12 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_13 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_14 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_15 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_16 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_17 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_18 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_19 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_20 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_21 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_22 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_23 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_24 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_25 fly1_bottom fly1_top cap_cmim w=29.15u l=29.15u
xfly1_26 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_27 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_28 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_29 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_30 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_31 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_32 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_33 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_34 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_35 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_36 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_37 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_38 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_39 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_40 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_41 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_42 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_43 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_44 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_45 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_46 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_47 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_48 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_49 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xfly1_50 fly1_top fly1_bottom cap_cmim w=29.15u l=29.15u
xtank_half_1 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_2 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_3 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_4 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_5 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_6 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_7 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_8 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_9 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_10 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_11 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_12 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_13 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_14 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_15 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_16 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_17 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_18 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_19 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_20 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_21 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_22 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_23 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_24 vhalf vss cap_cmim w=29.15u l=29.15u
xtank_half_25 vhalf vss cap_cmim w=29.15u l=29.15u
* switches at three quarters of their earlier width, those of v3q at four tenths; with a whole bit cycle to
* each phase, 0.6 times these widths lost more in charge sharing than their gates saved, and 1.3 times
* cost more in gate charge
* 6 um: 2.9 kohm um at 1 V in ss
xs1_ref fly1_top pline_a vref vddd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* 3 um on the boosted line: about 1.1 kohm um at 0.5 V in ss
xs1_bottom_half fly1_bottom gate_a vhalf vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xs1_top_half fly1_top gate_b vhalf vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xs1_bottom_low fly1_bottom nline_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* stage 2, v1q between vhalf and vss
* both stage 2 converters run in antiphase to stage 1, so the last restore edge does not copy an unsettled vhalf into v1q
xfly2_1 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_2 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_3 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_4 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_5 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_6 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_7 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_8 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_9 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_10 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_11 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_12 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_13 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_14 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_15 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_16 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_17 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_18 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_19 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_20 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_21 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_22 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_23 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_24 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xfly2_25 fly2_bottom fly2_top cap_cmim w=29.15u l=29.15u
xtank_1q_1 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_2 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_3 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_4 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_5 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_6 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_7 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_8 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_9 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_10 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_11 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_12 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_13 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_14 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_15 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_16 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_17 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_18 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_19 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_20 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_21 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_22 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_23 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_24 v1q vss cap_cmim w=29.15u l=29.15u
xtank_1q_25 v1q vss cap_cmim w=29.15u l=29.15u
xs2_top_half fly2_top gate_b vhalf vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 4.5 um: 2.3 kohm um at 0.25 V in ss
xs2_bottom_1q fly2_bottom nline_b v1q vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xs2_top_1q fly2_top nline_a v1q vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
xs2_bottom_low fly2_bottom nline_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* stage 2, v3q between vref and vhalf
xfly3_1 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_2 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_3 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_4 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_5 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_6 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_7 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_8 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_9 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_10 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_11 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_12 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_13 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_14 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_15 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_16 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_17 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_18 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_19 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_20 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_21 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_22 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_23 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_24 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xfly3_25 fly3_bottom fly3_top cap_cmim w=29.15u l=29.15u
xtank_3q_1 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_2 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_3 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_4 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_5 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_6 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_7 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_8 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_9 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_10 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_11 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_12 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_13 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_14 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_15 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_16 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_17 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_18 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_19 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_20 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_21 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_22 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_23 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_24 v3q vss cap_cmim w=29.15u l=29.15u
xtank_3q_25 v3q vss cap_cmim w=29.15u l=29.15u
* v3q moves the least of the taps, so its switches are the narrowest; 6 um: 8.3 kohm um at 0.75 V in ss
xs3_ref fly3_top pline_b vref vddd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xs3_bottom_3q fly3_bottom pline_b v3q vddd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs3_top_3q fly3_top pline_a v3q vddd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xs3_bottom_half fly3_bottom gate_a vhalf vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.ends step_generator
