# =============================================================================
#  rcx.tcl                       scaled parasitics of the final layout
# =============================================================================

# The flow's rules hold only a nominal model, so the slow corner takes its
# extraction scaled up by 11 % and the fast corner scaled down by 11 %, the
# spread of the kit's RC corners about nominal. One scale per openroad run,
# because adjust_rc also acts on a later extraction in the same run.
read_db $::env(FSM_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FSM_RCX_RULES)
adjust_rc -res_factor $::env(FSM_RC_SCALE) -cc_factor $::env(FSM_RC_SCALE) -gndc_factor $::env(FSM_RC_SCALE)
write_spef $::env(FSM_SPEF)
