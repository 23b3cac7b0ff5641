# Routed controller slack at one corner

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Refuse missing delays, unclocked registers and unconstrained endpoints
if { ![check_setup -verbose] } {
  error "the constraints leave paths untimed"
}

puts "endpoints [sta::endpoint_count]"
puts "setup [sta::worst_slack -max]"
puts "hold [sta::worst_slack -min]"
