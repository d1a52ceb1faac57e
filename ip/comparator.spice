.subckt comparator inp inn clk en outp outn vdda vss

* enable inverter
xen_p en_n en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xen_n en_n en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tail bias
* with en low the branch is open and the resistor pulls bias to vss, which is harmless because clk is then high
xbias_sw bias_src en_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drop close to the clock switch's
xbias_dio bias bias bias_src vdda sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long for mirror accuracy
xbias_res bias vss vss rhigh w=0.5u l=50u b=9 $ about 1.5 Mohm, 0.45 uA at typ

* clocked tail
xtail_sw tail_src clk vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ open in reset
xtail_cs tail bias tail_src vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ eight times the bias, near 4 uA

* input pair, in its own n-well on the tail
* pelgrom: the kit's pmos gives 2.2 mV um of threshold sigma a device, so 6u x 0.4u (2.4 um2) holds the
* pair near 2.0 mV, half the 4 mV budget in power terms, and its current factor term stays near 0.1 mV in
* weak inversion; the latch devices are divided by an integration gain near 10 at vref/2, but that gain
* falls to about 1 at vref/32, where the pair is in triode before the latch fires
xin_p drain_p inp tail tail sg13_lv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ weak inversion at 2 uA a side
xin_n drain_n inn tail tail sg13_lv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* latch
* the pmos pair shares the input well, because a bulk on vdda raised its threshold so far at low common
* mode that the input pair fell into triode before the latch fired and the offset grew by several mV
xlat_pp latch_p latch_n drain_p tail sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 3.1 mV pair sigma, nearly all of it reaches the input at vref/32
xlat_pn latch_n latch_p drain_n tail sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlat_np latch_p latch_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fires last, so its 7.8 mV is divided further
xlat_nn latch_n latch_p vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset
xrst_dp drain_p clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrst_dn drain_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrst_lp latch_p clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrst_ln latch_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output buffers
* latch_n rises when inp is above inn, and two inverters keep both outputs low in reset
xbuf_p1p buf_p latch_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbuf_p1n buf_p latch_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuf_p2p outp buf_p vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbuf_p2n outp buf_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuf_n1p buf_n latch_p vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbuf_n1n buf_n latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuf_n2p outn buf_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbuf_n2n outn buf_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends comparator
