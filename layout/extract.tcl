# Capacitance extraction with merged fingers

set cell $env(CELL)

# Take the port order of the schematic, which the levels above instantiate by position
set schematic [open $env(SCHEMATIC)]
regexp -line -nocase {^\.subckt\s+\S+\s+(.*)$} [read $schematic] -> ports
close $schematic

# Flatten the marker cells on input, because rppd is only found where EXTBlock lies in the cell itself
drc off
gds flatten true
gds read $cell.gds
load $cell
select top cell
expand

# Write each run of parallel fingers as one instance with a multiplier, because a PSP instance
# a finger makes the whole-circuit benches about five times slower in their models
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o $cell.raw.spice

# Drop the capacitance of nets that touch no device, such as the bodies of rppd resistors,
# because a node held only by capacitors leaves the operating point singular, and mark every MOS
# as drawn, because the kit's wrapper adds its own estimate of the wiring otherwise
set raw [open $cell.raw.spice]
set lines [split [read $raw] \n]
close $raw
set joined [dict create]
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase {.subckt} [lindex $words 0]]} {
        if {[lsort [lrange $words 2 end]] ne [lsort $ports]} {
            error "extract: the ports of $cell are [lrange $words 2 end], the schematic's are $ports"
        }
        foreach net $ports {dict set joined $net 1}
    } elseif {[string match {X*} [lindex $words 0]]} {
        set terminals [lsearch -all -inline -not [lrange $words 1 end] *=*]
        foreach net [lrange $terminals 0 end-1] {dict set joined $net 1}
    }
}
set netlist [open $cell.pex.spice w]
set dropped 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match {C*} [lindex $words 0]]
            && !([dict exists $joined [lindex $words 1]] && [dict exists $joined [lindex $words 2]])} {
        incr dropped
        continue
    }
    if {[string match -nocase {.subckt *} $line]} {
        set line ".subckt $cell $ports"
    }
    if {[regexp {^X.* sg13_(lv|hv)_(n|p)mos } $line] && ![string match {*pre_layout=*} $line]} {
        append line " pre_layout=0"
    }
    puts $netlist $line
}
close $netlist
puts "extract: dropped $dropped capacitors on nets that touch no device"
quit -noprompt
