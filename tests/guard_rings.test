# ----------------------------------------------------------------------------
# guard_rings.test   guard-ring check on its cases and bad inputs
# ----------------------------------------------------------------------------
# The layouts are written into the run folder by the committed generator
# tests/cases/guard_ring_cases.py, so no GDS is committed.

source [file join [file dirname [info script]] support common.tcl]

set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set cases [file join $tests::run rings]
exec $python [file join $tests::cases guard_ring_cases.py] $cases

# ============================================================================
# Helpers
# ============================================================================

# Exit status and output of the check on a GDS and a manifest folder.
proc check {gds manifests} {
    global python
    set code [catch {exec $python checks/guard_rings.py --gds $gds --manifests $manifests 2>@1} output options]
    set status 0
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $error 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc check_case {name} {
    global cases
    check [file join $cases $name.gds] [file join $cases $name]
}

proc last_line {text} {
    lindex [split [string trimright $text] "\n"] end
}

# ============================================================================
# Cases
# ============================================================================

test rings-whole {a whole psub ring passes, for the ring's cell and the core inside it} -body {
    lassign [check_case whole] status output
    list $status [last_line $output]
} -result {0 {guard rings: 2 passed, 0 failed}}

test rings-whole-nwell {a whole nwell ring passes} -body {
    lassign [check_case whole_nwell] status output
    list $status [last_line $output]
} -result {0 {guard rings: 2 passed, 0 failed}}

foreach {name about} {
    gap        "a ring with one gap of 0.27 um, the smallest tap spacing"
    short      "a ring one segment short at a corner"
    wrong_kind "a psub ring where the manifest asks for nwell"
    outside    "a ring that misses one diffusion"
} {
    test rings-$name "$about fails: guard ring missing" -body {
        lassign [check_case $name] status output
        list $status [string match "*guard ring missing*" $output] [last_line $output]
    } -match glob -result {1 1 {guard rings: 0 passed, * failed}}
}

test rings-bare {a closed ring with contacts on one side only fails} -body {
    lassign [check_case bare] status output
    list $status [string match "*without a contact*" $output]
} -result {1 1}

test rings-contacts-four {contacts at the corners and 3.68 um apart, inside the 4 um stretch, pass} -body {
    lindex [check_case sparse_four] 0
} -result 0

test rings-contacts-five {contacts 4.6 um apart, past the 4 um stretch, fail} -body {
    lassign [check_case sparse_five] status output
    list $status [string match "*without a contact*" $output]
} -result {1 1}

# ============================================================================
# Bad inputs
# ============================================================================

test rings-garbled-gds {a file that is no GDS fails with a message} -body {
    lassign [check [file join $cases garbled.gds] [file join $cases whole]] status output
    list $status [string match "*cannot be read*" $output] [last_line $output]
} -result {2 1 {guard rings: 0 passed, 1 failed}}

test rings-missing-gds {a missing GDS fails with a message} -body {
    lassign [check [file join $cases no_such.gds] [file join $cases whole]] status output
    list $status [string match "*no_such.gds is missing*" $output]
} -result {2 1}

test rings-missing-manifests {a missing manifest folder fails} -body {
    lassign [check [file join $cases whole.gds] [file join $cases no_such]] status output
    list $status [string match "*manifest folder*is missing*" $output]
} -result {2 1}

test rings-empty-manifests {an empty manifest folder fails} -body {
    set folder [tests::folder empty_manifests]
    lassign [check [file join $cases whole.gds] $folder] status output
    list $status [string match "*holds no manifest*" $output]
} -result {2 1}

test rings-absent-cell {a manifest naming a cell that the GDS lacks fails} -body {
    set folder [tests::folder absent_cell]
    tests::write_text [file join $folder other.tcl] "name other\nring psub\n"
    lassign [check [file join $cases whole.gds] $folder] status output
    list $status [string match "*other: FAIL the GDS has no cell other*" $output]
} -result {1 1}

test rings-unknown-kind {a manifest of an unknown ring kind fails} -body {
    set folder [tests::folder unknown_kind]
    tests::write_text [file join $folder whole.tcl] "name whole\nring nokit\n"
    lassign [check [file join $cases whole.gds] $folder] status output
    list $status [string match "*unknown ring kind 'nokit'*" $output]
} -result {2 1}

test rings-garbled-manifest {a manifest line the check cannot read fails} -body {
    set folder [tests::folder garbled_manifest]
    tests::write_text [file join $folder whole.tcl] "name whole\nring psub extra\n"
    lassign [check [file join $cases whole.gds] $folder] status output
    list $status [string match "*cannot read line*" $output]
} -result {2 1}

tests::finish
