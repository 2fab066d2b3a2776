# ----------------------------------------------------------------------------
# netlist.tcl   SPICE writer for primitive subcircuits
# ----------------------------------------------------------------------------
# Device lines come from the leaf table, never from extraction. A subcircuit
# of the project's own is repeated, never given m=, since ngspice can drop it.

namespace eval tiles::netlist {}

# One kit MOS line for a leaf, with nets given by pin name.
proc tiles::netlist::mos {instance leaf drain gate source body} {
    set facts [tiles::leaf $leaf]
    return [format "X%s %s %s %s %s %s L=%s W=%s" $instance $drain $gate \
        $source $body [dict get $facts device] [dict get $facts l] [dict get $facts w]]
}

proc tiles::netlist::instance {instance nets cell} {
    return "X$instance [join $nets { }] $cell"
}

proc tiles::netlist::subckt {name ports lines {comments {}}} {
    set text ""
    foreach comment $comments {
        append text "* $comment\n"
    }
    append text ".subckt $name [join $ports { }]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $name\n"
    return $text
}

# One kit resistor line for a leaf, ends and body by net name.
proc tiles::netlist::resistor {instance leaf end0 end1 body} {
    set facts [tiles::leaf $leaf]
    return [format "X%s %s %s %s %s L=%s W=%s" $instance $end0 $end1 $body \
        [dict get $facts device] [dict get $facts l] [dict get $facts w]]
}
