.subckt comparator inp inn clk en outp outn vdda vss

* enable inverter
xen_p en_n en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xen_n en_n en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* clock inverter
xclk_p clk_n clk vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives four small reset gates
xclk_n clk_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* tail bias
* with en low the branch is open and the resistor pulls bias to vss, which is harmless because clk is then high
xbias_sw bias_src en_n vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drop close to the clock switch's
xbias_dio bias bias bias_src vdda sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long for mirror accuracy
* ten straight segments in series, about 1.5 Mohm and 0.45 uA at typ
* they are drawn apart and joined in metal1 because Magic extracts no bent rhigh
xbias_res0 bias bias_r1 vss rhigh w=0.5u l=50u b=0
xbias_res1 bias_r1 bias_r2 vss rhigh w=0.5u l=50u b=0
xbias_res2 bias_r2 bias_r3 vss rhigh w=0.5u l=50u b=0
xbias_res3 bias_r3 bias_r4 vss rhigh w=0.5u l=50u b=0
xbias_res4 bias_r4 bias_r5 vss rhigh w=0.5u l=50u b=0
xbias_res5 bias_r5 bias_r6 vss rhigh w=0.5u l=50u b=0
xbias_res6 bias_r6 bias_r7 vss rhigh w=0.5u l=50u b=0
xbias_res7 bias_r7 bias_r8 vss rhigh w=0.5u l=50u b=0
xbias_res8 bias_r8 bias_r9 vss rhigh w=0.5u l=50u b=0
xbias_res9 bias_r9 vss vss rhigh w=0.5u l=50u b=0

* clocked tail
xtail_sw tail_src clk vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ open in reset
xtail_cs tail bias tail_src vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ eight times the bias, near 4 uA

* integrator
* the drains carry no latch, so they only have to stay saturated up to the threshold of the latch inputs,
* which lies below the pair's own threshold even with the gates near 0 V
xin_p drain_p inp tail tail sg13_lv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 2.0 mV pair sigma, weak inversion at 2 uA a side
xin_n drain_n inn tail tail sg13_lv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* two end dummies each side of the interdigitated pair, off and shorted to the tail
* inp's fingers stand at the ends of the pair, so the second dummy moves them away from the well edge and
* the diffusion's end, whose shifts the extraction does not see
xdum_inl2 tail tail tail tail sg13_lv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdum_inl tail tail tail tail sg13_lv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdum_inr tail tail tail tail sg13_lv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xdum_inr2 tail tail tail tail sg13_lv_pmos w=1.5u l=0.4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xrst_dp drain_p clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, clears the drains within the reset
xrst_dn drain_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* latch, enabled by the rising integrator outputs
xlat_ip cross_p drain_p vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ the longer channel has the lower threshold here
xlat_in cross_n drain_n vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlat_np latch_p latch_n cross_p vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ divided by the integrator gain
xlat_nn latch_n latch_p cross_n vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlat_pp latch_p latch_n vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fires last
xlat_pn latch_n latch_p vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* latch reset to vdda
xrst_lp latch_p clk_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrst_ln latch_n clk_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrst_cp cross_p clk_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clears the previous decision from the inner nodes
xrst_cn cross_n clk_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output inverters
* latch_n falls when inp is above inn, and both latch nodes sit high in reset, so both outputs are low
xbuf_pp outp latch_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the ready detector and the logic
xbuf_pn outp latch_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuf_np outn latch_p vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbuf_nn outn latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends comparator
