# ----------------------------------------------------------------------------
# lef.tcl                  Magic LEF abstract of one cell from its GDS
# ----------------------------------------------------------------------------

foreach name {CELL GDS LEF PINS SITE} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "lef.tcl: $name is not set"
        exit 1
    }
}
set cell $::env(CELL)

gds read $::env(GDS)
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "lef.tcl: $::env(GDS) holds no cell $cell"
    exit 1
}
load $cell
select top cell

# Port classes and uses
set supplies {VDD {inout power} VSS {inout ground}}
set classes [dict create]
foreach entry [split $::env(PINS)] {
    lassign [split $entry :] pin class
    dict set classes $pin [list $class signal]
}
dict for {pin use} $supplies { dict set classes $pin $use }

set found {}
set index [port first]
while {$index >= 0} {
    lappend found [port $index name]
    set index [port $index next]
}
dict for {pin setting} $classes {
    if {[lsearch $found $pin] < 0} {
        puts stderr "lef.tcl: $cell has no port $pin"
        exit 1
    }
    findlabel $pin
    port class [lindex $setting 0]
    port use [lindex $setting 1]
}
foreach pin $found {
    if {![dict exists $classes $pin]} {
        puts stderr "lef.tcl: port $pin of $cell has no class"
        exit 1
    }
}

property LEFclass CORE
property LEFsite $::env(SITE)
property LEFsymmetry "X Y"

# Leave GatPoly out of the pins. Without -nomaster Magic writes every poly
# finger of A and AD as pin geometry, which no router should aim at.
lef write $::env(LEF) -nomaster
quit -noprompt
