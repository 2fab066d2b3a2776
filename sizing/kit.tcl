# ----------------------------------------------------------------------------
# kit.tcl   ngspice decks of the sizing and their figures
# ----------------------------------------------------------------------------

namespace eval sizing::kit {
    variable decks [file join [file dirname [file normalize [info script]]] decks]
    variable ngspice ngspice

    # R and C library of each corner, with its resistor and capacitor
    # parameter sets.
    variable rc_corners {
        res_typical__cap_typical  {nom  nom}
        res_high__cap_high        {high high}
        res_low__cap_low          {low  low}
        res_high__cap_low         {high low}
        res_low__cap_high         {low  high}
    }
}

# ============================================================================
# Model library
# ============================================================================

proc sizing::kit::models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        sizing::fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# Library lines of one MOS process and one R and C corner, taken from the
# kit's combined models as signoff takes them, so that the sizing and the
# benches simulate the same devices. The kit also has an older model set
# under libs.tech/ngspice, whose xhigh_po reads about 25 % lower.
proc sizing::kit::library {process rc {mismatch 0}} {
    variable rc_corners
    set models [models]
    if {$process ni {tt ff ss sf fs}} {
        sizing::fail "process: expected tt, ff, ss, sf or fs, got '$process'"
    }
    if {![dict exists $rc_corners $rc]} {
        sizing::fail "rc: expected one of [join [dict keys $rc_corners] {, }], got '$rc'"
    }
    lassign [dict get $rc_corners $rc] res cap
    set continuous [file join $models continuous]
    set files [list \
        [file join $continuous parameters_fet_$process.spice] \
        [file join $continuous parameters_res_$res.spice] \
        [file join $continuous parameters_cap_$cap.spice]]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files [file join $continuous models_$part.spice]
    }
    lappend files \
        [file join $models corners $process.spice] \
        [file join $models corners $process specialized_cells.spice] \
        [file join $models rescap $rc.spice] \
        [file join $models rescap ${rc}__lin.spice]
    foreach file $files {
        if {![file readable $file]} {
            sizing::fail "kit model file $file is missing"
        }
    }
    set lines [list ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file $files {
        lappend lines ".include \"$file\""
    }
    return [join $lines "\n"]
}

# Sheet resistance of xhigh_po at an R and C corner, from the kit's
# resistor parameters with corner_factor = 1.
proc sizing::kit::xhigh_sheet {rc} {
    variable rc_corners
    if {![dict exists $rc_corners $rc]} {
        sizing::fail "rc: expected one of [join [dict keys $rc_corners] {, }], got '$rc'"
    }
    set file [file join [models] continuous parameters_res_[lindex [dict get $rc_corners $rc] 0].spice]
    if {![file readable $file]} {
        sizing::fail "kit model file $file is missing"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([0-9.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([0-9.eE+-]+)\}} \
            $text -> base step]} {
        sizing::fail "$file: no xhigh_po sheet resistance in a form the sizing reads"
    }
    return [expr {$base + $step}]
}

# Path and text of the kit's resistor models.
proc sizing::kit::resistor_models {} {
    set file [file join [models] continuous models_resistors.spice]
    if {![file readable $file]} {
        sizing::fail "kit model file $file is missing"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return [list $file $text]
}

# Temperature cards of xhigh_po's body and contact ends, as the kit's model
# writes them, with the body's tc1 taken at a sheet resistance. ngspice
# applies no model card's coefficients to a resistor whose value depends on
# its voltage, as the body's does, so the sizing applies them itself.
proc sizing::kit::xhigh_cards {sheet} {
    lassign [resistor_models] file text
    set number {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\\.subckt\\s+sky130_fd_pr__res_xhigh_po\\s.*?\\.ends" $text section]
        || ![regexp "\\.model resbody r tc1 = \\{($number)-($number)\\*sw_sky130_fd_pr__res_xhigh_po_rs\\} tc2 = ($number) tnom = ($number)" \
            $section -> base slope body_tc2 body_tnom]
        || ![regexp "\\.model reshead r tc1 = ($number) tc2 = ($number) tnom = ($number)" \
            $section -> head_tc1 head_tc2 head_tnom]} {
        sizing::fail "$file: no xhigh_po temperature cards in a form the sizing reads"
    }
    return [dict create \
        body [list [expr {$base - $slope * $sheet}] $body_tc2 $body_tnom] \
        head [list $head_tc1 $head_tc2 $head_tnom]]
}

# Temperature card of the n-diffusion resistor, {tc1 tc2 tnom}, from the
# kit's parameters and its rndiff model. ngspice applies this card, and the
# sizing checks its runs against it.
proc sizing::kit::nd_cards {} {
    lassign [resistor_models] file text
    set number {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\\.param\\s+tc1rsn\\s*=\\s*($number)" $text -> tc1]
        || ![regexp "\\.param\\s+tc2rsn\\s*=\\s*($number)" $text -> tc2]
        || ![regexp "\\.model rndiff r tc1 = \\{tc1rsn\\} tc2 = \\{tc2rsn\\} \[^\n\]* tref = ($number)" $text -> tref]} {
        sizing::fail "$file: no n-diffusion temperature card in a form the sizing reads"
    }
    return [list $tc1 $tc2 $tref]
}

# Sheet resistance of the n-diffusion resistor at the nominal R corner, in
# ohm a square, and its electrical widening over the drawn width at a MOS
# process, in um, both with corner_factor = 1. The kit's rndiff model takes
# the width less twice dw, and dw is -(sw_activecd + nfom_dw / 2), so the
# widening is 2 sw_activecd + nfom_dw, which moves with the FET corner.
proc sizing::kit::nd_sheet {process} {
    if {$process ni {tt ff ss sf fs}} {
        sizing::fail "process: expected tt, ff, ss, sf or fs, got '$process'"
    }
    set number {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    lassign [resistor_models] file text
    if {![regexp {\.model rndiff r [^\n]*rsh = \{sw_rdn\} dw = \{"-sw_activecd-nfom_dw/2"\}} $text]
        || ![regexp "\\+\\s*nfom_dw\\s*=\\s*($number)u\\s" $text -> nfom_dw]} {
        sizing::fail "$file: no n-diffusion sheet and width in a form the sizing reads"
    }
    set continuous [file join [models] continuous]
    set values [dict create]
    foreach {name part} [list sw_rdn parameters_res_nom.spice sw_activecd parameters_fet_$process.spice] {
        set path [file join $continuous $part]
        if {![file readable $path]} {
            sizing::fail "kit model file $path is missing"
        }
        set handle [open $path r]
        set parameters [read $handle]
        close $handle
        if {![regexp "\\.param\\s+$name\\s*=\\s*\\{($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\}" \
                $parameters -> base step]} {
            sizing::fail "$path: no $name in a form the sizing reads"
        }
        dict set values $name [expr {$base + $step}]
    }
    set widening [expr {2 * [dict get $values sw_activecd] * 1e6 + $nfom_dw}]
    return [list [dict get $values sw_rdn] $widening]
}

# ============================================================================
# Decks
# ============================================================================

# Writes a deck from its template into folder, with every @NAME@ filled.
proc sizing::kit::write_deck {template folder values} {
    variable decks
    set source [file join $decks $template.sp]
    set handle [open $source r]
    set text   [read $handle]
    close $handle
    set map {}
    dict for {name value} $values {
        lappend map "@$name@" $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text token]} {
        sizing::fail "deck $template: $token is not filled"
    }
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $folder deck.sp]
}

# Starts every deck of a list of folders at once, one ngspice thread each,
# and waits for all. A deck that exits non-zero fails the sizing, unless its
# folder is among tolerated, a kept case whose analysis is meant to abort.
# Such a deck must still print its end line, which kit::figures checks.
proc sizing::kit::run_decks {folders {tolerated {}}} {
    variable ngspice
    set channels {}
    foreach folder $folders {
        set command [list $ngspice -b deck.sp -o output.txt]
        set channel [open "|[list sh -c "cd [list $folder] && exec [join $command]" 2>@1]" r]
        lappend channels $channel $folder
    }
    set failed {}
    foreach {channel folder} $channels {
        read $channel
        if {[catch {close $channel} message] && $folder ni $tolerated} {
            lappend failed "$folder ($message)"
        }
    }
    if {[llength $failed] > 0} {
        sizing::fail "ngspice failed in [join $failed {, }]"
    }
}

# ============================================================================
# Figures
# ============================================================================

# Every 'name = number' line of a deck's output. The deck must end with its
# 'deck_end = 1' line, and a named figure must be a number.
proc sizing::kit::figures {file} {
    if {![file readable $file]} {
        sizing::fail "output $file is missing"
    }
    set handle [open $file r]
    set text   [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.()@\-]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            sizing::fail "$file: '$name' is '$value', not a number"
        }
        dict set figures [string tolower $name] $value
    }
    if {![dict exists $figures deck_end]} {
        sizing::fail "$file: the deck did not reach its end"
    }
    return $figures
}

proc sizing::kit::figure {figures name file} {
    if {![dict exists $figures $name]} {
        sizing::fail "$file: figure '$name' is missing"
    }
    return [dict get $figures $name]
}

# Rows of numbers of a wrdata file, whose first line names the columns.
proc sizing::kit::table {file columns} {
    if {![file readable $file]} {
        sizing::fail "table $file is missing"
    }
    set handle [open $file r]
    set lines  [split [string trim [read $handle]] "\n"]
    close $handle
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            sizing::fail "$file: expected $columns columns, got '$line'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                sizing::fail "$file: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        sizing::fail "$file: fewer than two rows"
    }
    return $rows
}
