# Netlist reading

# Read a SPICE netlist's lines, joining continuation lines
proc read_netlist {path} {
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}
