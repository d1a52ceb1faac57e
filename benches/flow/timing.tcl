read_liberty $env(LIBERTY)
read_db $env(ODB)
set ::clocks_propagated 1
read_sdc $env(SDC)
read_spef $env(SPEF)

check_setup -verbose
report_checks -path_delay $env(CHECK) -group_path_count 5 -digits 4 > $env(REPORT)
report_worst_slack -$env(CHECK) -digits 4
write_sdf -divider . -include_typ -digits 4 $env(SDF)
