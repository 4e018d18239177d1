# Reads two lines of "name=value, name=value", the schematic's and the
# extracted run's, and prints each figure of both in a table.
set lines [split [string trim [read stdin]] "\n"]
if {[llength $lines] != 2} {
    puts stderr "expected two lines of figures, got [llength $lines]"
    exit 1
}
foreach line $lines column {schematic extracted} {
    foreach pair [split $line ","] {
        if {![regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
            puts stderr "garbled figure '$pair' in the $column line"
            exit 1
        }
        dict set figures $name $column $value
    }
}
puts [format "%-16s %12s %12s" figure schematic extracted]
dict for {name values} $figures {
    foreach column {schematic extracted} {
        if {![dict exists $values $column]} {
            puts stderr "$name is missing from the $column run"
            exit 1
        }
    }
    puts [format "%-16s %12s %12s" $name [dict get $values schematic] [dict get $values extracted]]
}
