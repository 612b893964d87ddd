read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
create_clock -name clk -period $::env(CLOCK_PERIOD_NS) [get_ports clk]

# WIRE LOADS
# The same estimate as the counter's SPICE netlist, WIRE_FF for each pin on a net.
foreach net [get_nets *] {
    set_load [expr {$::env(WIRE_FF) * 1e-3 * [llength [get_pins -of_objects $net]]}] $net
}

# ACTIVITY
read_vcd -scope $::env(SCOPE) $::env(VCD)

set pins [llength [get_ports *]]
foreach pin [get_pins -hierarchical *] {
    if {[get_property $pin direction] ne "internal"} {
        incr pins
    }
}
puts "netlist_pins $pins"

# POWER
report_power -digits 6

# INPUT NETS
# OpenSTA charges a net to the cell that drives it, so the nets driven from
# outside (clk, count, finish) are added here from their load and activity.
set switching 0.0
foreach port [get_ports -filter "direction == input" *] {
    sta::redirect_string_begin
    report_net -digits 6 [get_full_name $port]
    set report [sta::redirect_string_end]
    if {![regexp {Total capacitance: (?:\S+-)?([0-9.eE+-]+)\n} $report -> capacitance]} {
        error "no capacitance for input net [get_full_name $port]"
    }
    set density [lindex [get_property $port activity] 0]
    set switching [expr {$switching + 0.5 * $capacitance * 1e-12 * $::env(VDD) ** 2 * $density}]
}
puts "input_net_switching $switching"
