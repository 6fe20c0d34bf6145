# ==============================================================================
# extract.tcl  Nominal parasitics of the routed niscal_search
# ==============================================================================

read_db $::env(FLOW_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
