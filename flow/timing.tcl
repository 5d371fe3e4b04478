# one corner a run, set up by run.py through the LITOS_* variables
read_db $::env(LITOS_ODB)
read_liberty $::env(LITOS_LIBERTY)
read_sdc $::env(LITOS_SDC)
set_propagated_clock [all_clocks]

# the kit's extraction rules hold one nominal corner, so wiring is scaled here
define_process_corner -ext_model_index 0 X
set scale $::env(LITOS_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
extract_parasitics -ext_model_file $::env(LITOS_RCX)
set spef $::env(LITOS_REPORTS)/$::env(LITOS_CORNER).spef
write_spef $spef
read_spef $spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
