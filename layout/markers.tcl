# GDS marker cells

# Pack one GDS record
proc record {type data} {
    return [binary format SuSu [expr {[string length $data] + 4}] $type]$data
}

# Pad a string to an even length
proc ascii {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}

# Write one cell per entry of name, layer, datatype, width and height in nm, each a
# single rectangle from the origin
proc write_markers {path cells} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set out [record 0x0002 [binary format S 600]]
    append out [record 0x0102 $date]
    append out [record 0x0206 [ascii markers]]
    append out [record 0x0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
    foreach {name layer datatype width height} $cells {
        append out [record 0x0502 $date]
        append out [record 0x0606 [ascii $name]]
        append out [record 0x0800 {}]
        append out [record 0x0D02 [binary format S $layer]]
        append out [record 0x0E02 [binary format S $datatype]]
        append out [record 0x1003 [binary format I10 [list 0 0 $width 0 $width $height 0 $height 0 0]]]
        append out [record 0x1100 {}]
        append out [record 0x0700 {}]
    }
    append out [record 0x0400 {}]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
}

