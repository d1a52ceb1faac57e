# Control logic flow: supplies of the kept clock buffers

The buffers that `benches/flow/pre_place.tcl` puts on ready and quarter, and marks dont_touch, had no
supply connection in the routed block. The final report's global_connect skips dont_touch instances
("ODB-0383 ready_buffer2 ... is marked do not touch and will be skipped in global connections"), so in
6_final.odb the VDD and VSS pins of both buffers were on no net and missing from the VDD and VSS
special nets of 6_final.def. The GDS still reached the rails where the cells abut, so the router and
DRC counts saw nothing. A script that walks every instance's supply pins in 6_final.odb found four on
no net.

pre_place.tcl now runs global_connect as soon as each buffer is inserted, before it is marked
dont_touch. The flow bench runs `benches/flow/supplies.tcl` on the final database and adds the supply
pins on no net to the violations of flow_routed. `signoff sim signoff/midstep_sar.toml flow` then
printed 0 unconnected supply pins of 1514, with no ODB-0383 in the flow's logs.
