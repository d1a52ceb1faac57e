.subckt bottom_switch5 bot in vref v3q vhalf v1q boost en_ref en_3q en_half en_1q_n en_low_n vddd vss weight=256

* way widths follow the series equivalent weight*(512-weight)/512, so every stepped capacitor gets the time constant of b256
* the v3q, vhalf and v1q ways only need their step mostly done within a quarter, because what is left moves
* into the next step, so they are sized for gate energy; the vref and low ways set the accuracy and keep their size
.param scale={weight*(512-weight)/65536}
.param wref={max(0.15e-6, 8e-6*scale)}
.param w3q={max(0.15e-6, 6e-6*scale)}
.param whalfn={max(0.15e-6, 24e-6*scale)}
.param whalfp={max(0.15e-6, 4e-6*scale)}
.param w1q={max(0.15e-6, 2e-6*scale)}
.param wlow={max(0.15e-6, 2.6e-6*scale)}

* input way tracks weight*100 fF, so its width follows the weight and small ones get a longer channel
.param win={max(0.15e-6, 2e-6*weight/256)}
.param lin={0.13e-6*max(1, 0.15e-6/(2e-6*weight/256))}

* input way
* 2 um at b256: 1.25 kohm at ss with the source at 1 V, 32 ns on 25.6 pF
xin bot boost in vss sg13_lv_nmos w={win} l={lin} ng=1 ad={win*0.34e-6} as={win*0.34e-6} pd={2*(win+0.34e-6)} ps={2*(win+0.34e-6)}

* vref way
* 8 um at b256: 2.6 kohm um at 1 V, 4.2 ns on 12.8 pF at tt
xref bot gref vref vddd sg13_lv_pmos w={wref} l=0.13u ng=1 ad={wref*0.34e-6} as={wref*0.34e-6} pd={2*(wref+0.34e-6)} ps={2*(wref+0.34e-6)}
* strong pull-up turns the way off fast, weak pull-down turns it on slow
* a single 0.15u by 0.5u pull-down leaked 5.5 nA from vddd at ff and 85 C; a short switching device leaks a tenth of that,
* and an always-on device below it sets the same strength without leaving a floating node between them
xref_up gref en_ref vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xref_dn gref en_ref gref_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xref_dn2 gref_stack vddd vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* v3q way
* 6 um at b256: 5.9 kohm um at 0.75 V, 12.6 ns at tt and 18 ns at ss, 2 % of the step left after a 70 ns quarter
x3q bot g3q v3q vddd sg13_lv_pmos w={w3q} l=0.13u ng=1 ad={w3q*0.34e-6} as={w3q*0.34e-6} pd={2*(w3q+0.34e-6)} ps={2*(w3q+0.34e-6)}
x3q_up g3q en_3q vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
x3q_dn g3q en_3q g3q_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
x3q_dn2 g3q_stack vddd vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* vhalf way
* both halves are near threshold at 0.5 V in ss at -20 C, so the nmos is sized there (55 kohm um)
* 24 um at b256 settles the step to 2% in 40 ns at ss; wider only adds leakage from vhalf in ff at 85 C
xhalfn bot ghalfn vhalf vss sg13_lv_nmos w={whalfn} l=0.13u ng=1 ad={whalfn*0.34e-6} as={whalfn*0.34e-6} pd={2*(whalfn+0.34e-6)} ps={2*(whalfn+0.34e-6)}
* pmos only helps the start of the step from 0.75 V; 4 um keeps the step within 0.1 % at ss
xhalfp bot ghalfp vhalf vddd sg13_lv_pmos w={whalfp} l=0.13u ng=1 ad={whalfp*0.34e-6} as={whalfp*0.34e-6} pd={2*(whalfp+0.34e-6)} ps={2*(whalfp+0.34e-6)}
xhalf1_up ghalfp en_half vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhalf1_dn ghalfp en_half ghalfp_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xhalf1_dn2 ghalfp_stack vddd vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xhalf2_up ghalfn ghalfp vddd vddd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xhalf2_dn ghalfn ghalfp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* v1q way
* 2 um at b256: 1.2 kohm um at 0.25 V, 7.7 ns at tt, 2 % of the step left after a 70 ns quarter at ss
x1q bot g1q v1q vss sg13_lv_nmos w={w1q} l=0.13u ng=1 ad={w1q*0.34e-6} as={w1q*0.34e-6} pd={2*(w1q+0.34e-6)} ps={2*(w1q+0.34e-6)}
* long weak pull-up turns the way on slow, strong pull-down turns it off fast
x1q_up g1q en_1q_n vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
x1q_dn g1q en_1q_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* low way
* 2.6 um at b256: 0.7 kohm um at 0 V, 3.8 ns at tt and 4.6 ns at ss
xlow bot glow vss vss sg13_lv_nmos w={wlow} l=0.13u ng=1 ad={wlow*0.34e-6} as={wlow*0.34e-6} pd={2*(wlow+0.34e-6)} ps={2*(wlow+0.34e-6)}
xlow_up glow en_low_n vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlow_dn glow en_low_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends bottom_switch5
