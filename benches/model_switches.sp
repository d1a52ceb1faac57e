midstep-sar model bench, on-resistance of every way of every bottom switch, 10 mV off its tap
* written by benches/gen_model_decks.py, do not edit

vvddd vddd 0 {vdd}
vvref vref 0 {vref}
vv3q v3q 0 {0.75*vref}
vvhalf vhalf 0 {0.5*vref}
vv1q v1q 0 {0.25*vref}
vin in 0 {0.5*vref}
vhi hi 0 {vdd}

* weight 256
vb_ref_256 b_ref_256 0 {1.0*vref-0.01}
xsw_ref_256 b_ref_256 in vref v3q vhalf v1q 0 hi 0 0 hi hi vddd 0 bottom_switch5 weight=256
vb_3q_256 b_3q_256 0 {0.75*vref+0.01}
xsw_3q_256 b_3q_256 in vref v3q vhalf v1q 0 0 hi 0 hi hi vddd 0 bottom_switch5 weight=256
vb_half_256 b_half_256 0 {0.5*vref+0.01}
xsw_half_256 b_half_256 in vref v3q vhalf v1q 0 0 0 hi hi hi vddd 0 bottom_switch5 weight=256
vb_1q_256 b_1q_256 0 {0.25*vref+0.01}
xsw_1q_256 b_1q_256 in vref v3q vhalf v1q 0 0 0 0 0 hi vddd 0 bottom_switch5 weight=256
vb_low_256 b_low_256 0 {0.0*vref+0.01}
xsw_low_256 b_low_256 in vref v3q vhalf v1q 0 0 0 0 hi 0 vddd 0 bottom_switch5 weight=256

* weight 128
vb_ref_128 b_ref_128 0 {1.0*vref-0.01}
xsw_ref_128 b_ref_128 in vref v3q vhalf v1q 0 hi 0 0 hi hi vddd 0 bottom_switch5 weight=128
vb_3q_128 b_3q_128 0 {0.75*vref+0.01}
xsw_3q_128 b_3q_128 in vref v3q vhalf v1q 0 0 hi 0 hi hi vddd 0 bottom_switch5 weight=128
vb_half_128 b_half_128 0 {0.5*vref+0.01}
xsw_half_128 b_half_128 in vref v3q vhalf v1q 0 0 0 hi hi hi vddd 0 bottom_switch5 weight=128
vb_1q_128 b_1q_128 0 {0.25*vref+0.01}
xsw_1q_128 b_1q_128 in vref v3q vhalf v1q 0 0 0 0 0 hi vddd 0 bottom_switch5 weight=128
vb_low_128 b_low_128 0 {0.0*vref+0.01}
xsw_low_128 b_low_128 in vref v3q vhalf v1q 0 0 0 0 hi 0 vddd 0 bottom_switch5 weight=128

* weight 64
vb_ref_64 b_ref_64 0 {1.0*vref-0.01}
xsw_ref_64 b_ref_64 in vref v3q vhalf v1q 0 hi 0 0 hi hi vddd 0 bottom_switch5 weight=64
vb_3q_64 b_3q_64 0 {0.75*vref+0.01}
xsw_3q_64 b_3q_64 in vref v3q vhalf v1q 0 0 hi 0 hi hi vddd 0 bottom_switch5 weight=64
vb_half_64 b_half_64 0 {0.5*vref+0.01}
xsw_half_64 b_half_64 in vref v3q vhalf v1q 0 0 0 hi hi hi vddd 0 bottom_switch5 weight=64
vb_1q_64 b_1q_64 0 {0.25*vref+0.01}
xsw_1q_64 b_1q_64 in vref v3q vhalf v1q 0 0 0 0 0 hi vddd 0 bottom_switch5 weight=64
vb_low_64 b_low_64 0 {0.0*vref+0.01}
xsw_low_64 b_low_64 in vref v3q vhalf v1q 0 0 0 0 hi 0 vddd 0 bottom_switch5 weight=64

* weight 32
vb_ref_32 b_ref_32 0 {1.0*vref-0.01}
xsw_ref_32 b_ref_32 in vref v3q vhalf v1q 0 hi 0 0 hi hi vddd 0 bottom_switch5 weight=32
vb_3q_32 b_3q_32 0 {0.75*vref+0.01}
xsw_3q_32 b_3q_32 in vref v3q vhalf v1q 0 0 hi 0 hi hi vddd 0 bottom_switch5 weight=32
vb_half_32 b_half_32 0 {0.5*vref+0.01}
xsw_half_32 b_half_32 in vref v3q vhalf v1q 0 0 0 hi hi hi vddd 0 bottom_switch5 weight=32
vb_1q_32 b_1q_32 0 {0.25*vref+0.01}
xsw_1q_32 b_1q_32 in vref v3q vhalf v1q 0 0 0 0 0 hi vddd 0 bottom_switch5 weight=32
vb_low_32 b_low_32 0 {0.0*vref+0.01}
xsw_low_32 b_low_32 in vref v3q vhalf v1q 0 0 0 0 hi 0 vddd 0 bottom_switch5 weight=32

* weight 16
vb_ref_16 b_ref_16 0 {1.0*vref-0.01}
xsw_ref_16 b_ref_16 in vref v3q vhalf v1q 0 hi 0 0 hi hi vddd 0 bottom_switch5 weight=16
vb_3q_16 b_3q_16 0 {0.75*vref+0.01}
xsw_3q_16 b_3q_16 in vref v3q vhalf v1q 0 0 hi 0 hi hi vddd 0 bottom_switch5 weight=16
vb_half_16 b_half_16 0 {0.5*vref+0.01}
xsw_half_16 b_half_16 in vref v3q vhalf v1q 0 0 0 hi hi hi vddd 0 bottom_switch5 weight=16
vb_1q_16 b_1q_16 0 {0.25*vref+0.01}
xsw_1q_16 b_1q_16 in vref v3q vhalf v1q 0 0 0 0 0 hi vddd 0 bottom_switch5 weight=16
vb_low_16 b_low_16 0 {0.0*vref+0.01}
xsw_low_16 b_low_16 in vref v3q vhalf v1q 0 0 0 0 hi 0 vddd 0 bottom_switch5 weight=16

* weight 8
vb_ref_8 b_ref_8 0 {1.0*vref-0.01}
xsw_ref_8 b_ref_8 in vref 0 hi hi vddd 0 bottom_switch2 weight=8
vb_low_8 b_low_8 0 {0.0*vref+0.01}
xsw_low_8 b_low_8 in vref 0 0 0 vddd 0 bottom_switch2 weight=8

* weight 4
vb_ref_4 b_ref_4 0 {1.0*vref-0.01}
xsw_ref_4 b_ref_4 in vref 0 hi hi vddd 0 bottom_switch2 weight=4
vb_low_4 b_low_4 0 {0.0*vref+0.01}
xsw_low_4 b_low_4 in vref 0 0 0 vddd 0 bottom_switch2 weight=4

* weight 2
vb_ref_2 b_ref_2 0 {1.0*vref-0.01}
xsw_ref_2 b_ref_2 in vref 0 hi hi vddd 0 bottom_switch2 weight=2
vb_low_2 b_low_2 0 {0.0*vref+0.01}
xsw_low_2 b_low_2 in vref 0 0 0 vddd 0 bottom_switch2 weight=2

* weight 1
vb_ref_1 b_ref_1 0 {1.0*vref-0.01}
xsw_ref_1 b_ref_1 in vref 0 hi hi vddd 0 bottom_switch2 weight=1
vb_low_1 b_low_1 0 {0.0*vref+0.01}
xsw_low_1 b_low_1 in vref 0 0 0 vddd 0 bottom_switch2 weight=1

.control
set num_threads=1
op
foreach name ref_256 3q_256 half_256 1q_256 low_256 ref_128 3q_128 half_128 1q_128 low_128 ref_64 3q_64 half_64 1q_64 low_64 ref_32 3q_32 half_32 1q_32 low_32 ref_16 3q_16 half_16 1q_16 low_16 ref_8 low_8 ref_4 low_4 ref_2 low_2 ref_1 low_1
  let resistance = 0.01/abs(i(vb_{$name}))
  echo "r_{$name}_ohm = $&resistance"
end
quit
.endc
.end
