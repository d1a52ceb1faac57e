midstep-sar model bench, gate and junction charge of the kit's MOS devices

* the shortest length of each type, a long one, and the gate width of every device
.param lshort_lv=0.13u lshort_hvn=0.45u lshort_hvp=0.4u llong=2u width=10u
* drain junctions, 1 and 2 share a perimeter, 2 and 3 an area
.param area1=20p perimeter1=2u area2=2p perimeter2=2u area3=2p perimeter3=40u
* channel levels as fractions of vref, the taps and vref
.param level1=0.25 level2=0.5 level3=0.75 level4=1
* 0 for the devices of an extracted layout, whose overlap and fringe the extracted wiring carries
.param layout=1

vlow low 0 0
vhigh high 0 {vdd}

* gate swings, the on level last
vnoff noff 0 pwl(0 0 1n 0 11n {vdd})
vnhalf nhalf 0 pwl(0 0 1n 0 11n {vdd/2})
vpoff poff 0 pwl(0 {vdd} 1n {vdd} 11n 0)
vphalf phalf 0 pwl(0 {vdd} 1n {vdd} 11n {vdd/2})

* channels held at the levels
vlevel1 level1 0 {level1*vref}
vlevel2 level2 0 {level2*vref}
vlevel3 level3 0 {level3*vref}
vlevel4 level4 0 {level4*vref}

* each gate and drain swings through its own source, whose charge is measured
* the kit's wrapper takes ad and pd only where as is given too, so the junction devices set both sides

* lv nmos
vg_lv_nmos_short noff g_lv_nmos_short 0
xg_lv_nmos_short low g_lv_nmos_short low low sg13_lv_nmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vg_lv_nmos_long noff g_lv_nmos_long 0
xg_lv_nmos_long low g_lv_nmos_long low low sg13_lv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vg_lv_nmos_half nhalf g_lv_nmos_half 0
xg_lv_nmos_half low g_lv_nmos_half low low sg13_lv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_lv_nmos_1 noff s_lv_nmos_1 0
xs_lv_nmos_1 level1 s_lv_nmos_1 level1 low sg13_lv_nmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_lv_nmos_2 noff s_lv_nmos_2 0
xs_lv_nmos_2 level2 s_lv_nmos_2 level2 low sg13_lv_nmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_lv_nmos_3 noff s_lv_nmos_3 0
xs_lv_nmos_3 level3 s_lv_nmos_3 level3 low sg13_lv_nmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_lv_nmos_4 noff s_lv_nmos_4 0
xs_lv_nmos_4 level4 s_lv_nmos_4 level4 low sg13_lv_nmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_lv_nmos_1 noff c_lv_nmos_1 0
xc_lv_nmos_1 level1 c_lv_nmos_1 level1 low sg13_lv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_lv_nmos_2 noff c_lv_nmos_2 0
xc_lv_nmos_2 level2 c_lv_nmos_2 level2 low sg13_lv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_lv_nmos_3 noff c_lv_nmos_3 0
xc_lv_nmos_3 level3 c_lv_nmos_3 level3 low sg13_lv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_lv_nmos_4 noff c_lv_nmos_4 0
xc_lv_nmos_4 level4 c_lv_nmos_4 level4 low sg13_lv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vj_lv_nmos_1 noff j_lv_nmos_1 0
xj_lv_nmos_1 j_lv_nmos_1 low low low sg13_lv_nmos w=1u l={lshort_lv} ng=1 ad={area1} as={area1} pd={perimeter1} ps={perimeter1} pre_layout={layout}
vj_lv_nmos_2 noff j_lv_nmos_2 0
xj_lv_nmos_2 j_lv_nmos_2 low low low sg13_lv_nmos w=1u l={lshort_lv} ng=1 ad={area2} as={area2} pd={perimeter2} ps={perimeter2} pre_layout={layout}
vj_lv_nmos_3 noff j_lv_nmos_3 0
xj_lv_nmos_3 j_lv_nmos_3 low low low sg13_lv_nmos w=1u l={lshort_lv} ng=1 ad={area3} as={area3} pd={perimeter3} ps={perimeter3} pre_layout={layout}

* lv pmos
vg_lv_pmos_short poff g_lv_pmos_short 0
xg_lv_pmos_short high g_lv_pmos_short high high sg13_lv_pmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vg_lv_pmos_long poff g_lv_pmos_long 0
xg_lv_pmos_long high g_lv_pmos_long high high sg13_lv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vg_lv_pmos_half phalf g_lv_pmos_half 0
xg_lv_pmos_half high g_lv_pmos_half high high sg13_lv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_lv_pmos_1 poff s_lv_pmos_1 0
xs_lv_pmos_1 level1 s_lv_pmos_1 level1 high sg13_lv_pmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_lv_pmos_2 poff s_lv_pmos_2 0
xs_lv_pmos_2 level2 s_lv_pmos_2 level2 high sg13_lv_pmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_lv_pmos_3 poff s_lv_pmos_3 0
xs_lv_pmos_3 level3 s_lv_pmos_3 level3 high sg13_lv_pmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_lv_pmos_4 poff s_lv_pmos_4 0
xs_lv_pmos_4 level4 s_lv_pmos_4 level4 high sg13_lv_pmos w={width} l={lshort_lv} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_lv_pmos_1 poff c_lv_pmos_1 0
xc_lv_pmos_1 level1 c_lv_pmos_1 level1 high sg13_lv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_lv_pmos_2 poff c_lv_pmos_2 0
xc_lv_pmos_2 level2 c_lv_pmos_2 level2 high sg13_lv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_lv_pmos_3 poff c_lv_pmos_3 0
xc_lv_pmos_3 level3 c_lv_pmos_3 level3 high sg13_lv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_lv_pmos_4 poff c_lv_pmos_4 0
xc_lv_pmos_4 level4 c_lv_pmos_4 level4 high sg13_lv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vj_lv_pmos_1 poff j_lv_pmos_1 0
xj_lv_pmos_1 j_lv_pmos_1 high high high sg13_lv_pmos w=1u l={lshort_lv} ng=1 ad={area1} as={area1} pd={perimeter1} ps={perimeter1} pre_layout={layout}
vj_lv_pmos_2 poff j_lv_pmos_2 0
xj_lv_pmos_2 j_lv_pmos_2 high high high sg13_lv_pmos w=1u l={lshort_lv} ng=1 ad={area2} as={area2} pd={perimeter2} ps={perimeter2} pre_layout={layout}
vj_lv_pmos_3 poff j_lv_pmos_3 0
xj_lv_pmos_3 j_lv_pmos_3 high high high sg13_lv_pmos w=1u l={lshort_lv} ng=1 ad={area3} as={area3} pd={perimeter3} ps={perimeter3} pre_layout={layout}

* hv nmos
vg_hv_nmos_short noff g_hv_nmos_short 0
xg_hv_nmos_short low g_hv_nmos_short low low sg13_hv_nmos w={width} l={lshort_hvn} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vg_hv_nmos_long noff g_hv_nmos_long 0
xg_hv_nmos_long low g_hv_nmos_long low low sg13_hv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vg_hv_nmos_half nhalf g_hv_nmos_half 0
xg_hv_nmos_half low g_hv_nmos_half low low sg13_hv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_hv_nmos_1 noff s_hv_nmos_1 0
xs_hv_nmos_1 level1 s_hv_nmos_1 level1 low sg13_hv_nmos w={width} l={lshort_hvn} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_hv_nmos_2 noff s_hv_nmos_2 0
xs_hv_nmos_2 level2 s_hv_nmos_2 level2 low sg13_hv_nmos w={width} l={lshort_hvn} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_hv_nmos_3 noff s_hv_nmos_3 0
xs_hv_nmos_3 level3 s_hv_nmos_3 level3 low sg13_hv_nmos w={width} l={lshort_hvn} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_hv_nmos_4 noff s_hv_nmos_4 0
xs_hv_nmos_4 level4 s_hv_nmos_4 level4 low sg13_hv_nmos w={width} l={lshort_hvn} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_hv_nmos_1 noff c_hv_nmos_1 0
xc_hv_nmos_1 level1 c_hv_nmos_1 level1 low sg13_hv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_hv_nmos_2 noff c_hv_nmos_2 0
xc_hv_nmos_2 level2 c_hv_nmos_2 level2 low sg13_hv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_hv_nmos_3 noff c_hv_nmos_3 0
xc_hv_nmos_3 level3 c_hv_nmos_3 level3 low sg13_hv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_hv_nmos_4 noff c_hv_nmos_4 0
xc_hv_nmos_4 level4 c_hv_nmos_4 level4 low sg13_hv_nmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vj_hv_nmos_1 noff j_hv_nmos_1 0
xj_hv_nmos_1 j_hv_nmos_1 low low low sg13_hv_nmos w=1u l={lshort_hvn} ng=1 ad={area1} as={area1} pd={perimeter1} ps={perimeter1} pre_layout={layout}
vj_hv_nmos_2 noff j_hv_nmos_2 0
xj_hv_nmos_2 j_hv_nmos_2 low low low sg13_hv_nmos w=1u l={lshort_hvn} ng=1 ad={area2} as={area2} pd={perimeter2} ps={perimeter2} pre_layout={layout}
vj_hv_nmos_3 noff j_hv_nmos_3 0
xj_hv_nmos_3 j_hv_nmos_3 low low low sg13_hv_nmos w=1u l={lshort_hvn} ng=1 ad={area3} as={area3} pd={perimeter3} ps={perimeter3} pre_layout={layout}

* hv pmos
vg_hv_pmos_short poff g_hv_pmos_short 0
xg_hv_pmos_short high g_hv_pmos_short high high sg13_hv_pmos w={width} l={lshort_hvp} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vg_hv_pmos_long poff g_hv_pmos_long 0
xg_hv_pmos_long high g_hv_pmos_long high high sg13_hv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vg_hv_pmos_half phalf g_hv_pmos_half 0
xg_hv_pmos_half high g_hv_pmos_half high high sg13_hv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_hv_pmos_1 poff s_hv_pmos_1 0
xs_hv_pmos_1 level1 s_hv_pmos_1 level1 high sg13_hv_pmos w={width} l={lshort_hvp} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_hv_pmos_2 poff s_hv_pmos_2 0
xs_hv_pmos_2 level2 s_hv_pmos_2 level2 high sg13_hv_pmos w={width} l={lshort_hvp} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_hv_pmos_3 poff s_hv_pmos_3 0
xs_hv_pmos_3 level3 s_hv_pmos_3 level3 high sg13_hv_pmos w={width} l={lshort_hvp} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vs_hv_pmos_4 poff s_hv_pmos_4 0
xs_hv_pmos_4 level4 s_hv_pmos_4 level4 high sg13_hv_pmos w={width} l={lshort_hvp} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_hv_pmos_1 poff c_hv_pmos_1 0
xc_hv_pmos_1 level1 c_hv_pmos_1 level1 high sg13_hv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_hv_pmos_2 poff c_hv_pmos_2 0
xc_hv_pmos_2 level2 c_hv_pmos_2 level2 high sg13_hv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_hv_pmos_3 poff c_hv_pmos_3 0
xc_hv_pmos_3 level3 c_hv_pmos_3 level3 high sg13_hv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vc_hv_pmos_4 poff c_hv_pmos_4 0
xc_hv_pmos_4 level4 c_hv_pmos_4 level4 high sg13_hv_pmos w={width} l={llong} ng=1 ad=0 as=0 pd=0 ps=0 pre_layout={layout}
vj_hv_pmos_1 poff j_hv_pmos_1 0
xj_hv_pmos_1 j_hv_pmos_1 high high high sg13_hv_pmos w=1u l={lshort_hvp} ng=1 ad={area1} as={area1} pd={perimeter1} ps={perimeter1} pre_layout={layout}
vj_hv_pmos_2 poff j_hv_pmos_2 0
xj_hv_pmos_2 j_hv_pmos_2 high high high sg13_hv_pmos w=1u l={lshort_hvp} ng=1 ad={area2} as={area2} pd={perimeter2} ps={perimeter2} pre_layout={layout}
vj_hv_pmos_3 poff j_hv_pmos_3 0
xj_hv_pmos_3 j_hv_pmos_3 high high high sg13_hv_pmos w=1u l={lshort_hvp} ng=1 ad={area3} as={area3} pd={perimeter3} ps={perimeter3} pre_layout={layout}

.control
set num_threads=1
tran 0.05n 20n
foreach name g_lv_nmos_short g_lv_nmos_long g_lv_nmos_half s_lv_nmos_1 s_lv_nmos_2 s_lv_nmos_3 s_lv_nmos_4 c_lv_nmos_1 c_lv_nmos_2 c_lv_nmos_3 c_lv_nmos_4 j_lv_nmos_1 j_lv_nmos_2 j_lv_nmos_3
  meas tran charge integ i(v{$name}) from=0 to=20n
  let magnitude = abs(charge)
  echo "q_{$name} = $&magnitude"
end
foreach name g_lv_pmos_short g_lv_pmos_long g_lv_pmos_half s_lv_pmos_1 s_lv_pmos_2 s_lv_pmos_3 s_lv_pmos_4 c_lv_pmos_1 c_lv_pmos_2 c_lv_pmos_3 c_lv_pmos_4 j_lv_pmos_1 j_lv_pmos_2 j_lv_pmos_3
  meas tran charge integ i(v{$name}) from=0 to=20n
  let magnitude = abs(charge)
  echo "q_{$name} = $&magnitude"
end
foreach name g_hv_nmos_short g_hv_nmos_long g_hv_nmos_half s_hv_nmos_1 s_hv_nmos_2 s_hv_nmos_3 s_hv_nmos_4 c_hv_nmos_1 c_hv_nmos_2 c_hv_nmos_3 c_hv_nmos_4 j_hv_nmos_1 j_hv_nmos_2 j_hv_nmos_3
  meas tran charge integ i(v{$name}) from=0 to=20n
  let magnitude = abs(charge)
  echo "q_{$name} = $&magnitude"
end
foreach name g_hv_pmos_short g_hv_pmos_long g_hv_pmos_half s_hv_pmos_1 s_hv_pmos_2 s_hv_pmos_3 s_hv_pmos_4 c_hv_pmos_1 c_hv_pmos_2 c_hv_pmos_3 c_hv_pmos_4 j_hv_pmos_1 j_hv_pmos_2 j_hv_pmos_3
  meas tran charge integ i(v{$name}) from=0 to=20n
  let magnitude = abs(charge)
  echo "q_{$name} = $&magnitude"
end
quit
.endc
.end
