# Junction charge in the device run of the model

The model takes its gate and junction capacitances from a device run at each corner, which swings the gate or the drain of single kit devices over the supply and integrates the charge. The first version gave every drain the same charge, 1.09 fF at 1 um width for nmos, whatever its ad and pd. The kit's sg13_lv and sg13_hv wrappers compute both diffusion areas and perimeters from the width whenever as is zero, and that run set as=0 on the source at the rail.

The junction devices now give as and ps equal to ad and pd. Their drains then drew 2.7 to 20.6 fC at typ, for 0.83 fF per um2 and 0.022 fF per um of perimeter on the nmos (run `signoff sim signoff/midstep_sar.toml model --corner typ`).
