# ----------------------------------------------------------------------------
# bench.test   mirror bench's ratio error against the unit currents
# ----------------------------------------------------------------------------
# Needs make all: both runs read build/spice.

source [file join [file dirname [info script]] support common.tcl]
source [file join [file dirname [info script]] support figures.tcl]

set cells [file join $tests::root build spice mirror_p14_small.spice]

# ============================================================================
# Runs
# ============================================================================
# Each run happens once, on the first case that needs it, and its output
# stays for the cases after.

# The bench's printed lines at tt. signoff sim prints a summary of its own;
# the bench's "name = number" lines are in the run's run.log. --out keeps the
# run out of build/, and --samples 0 leaves out the 30 mismatch samples,
# which no case reads. signoff sim exits with status 1 when a row is missed;
# the figure is still read then, so that the comparison below names it. Any
# other failure ends the case.
proc bench_output {} {
    global bench_text
    if {![info exists bench_text]} {
        set out [file join $tests::run signoff]
        if {[catch {exec signoff sim signoff/primitives.toml mirror --corner tt --schematic \
                --samples 0 --out $out -j 1 2>@1} output options]
                && ![regexp {(?n)^row \S+, missed on the schematic} $output]} {
            return -options $options $output
        }
        set bench_text [tests::read_text [file join $out spec mirror tt run.log]]
    }
    return $bench_text
}

# The unit currents of tests/cases/mirror_p14_small_units.sp, run in the run
# folder with the kit's models and the built netlist filled in.
proc unit_output {} {
    global unit_text cells
    if {![info exists unit_text]} {
        if {![file exists $cells]} {
            error "no $cells; run make all first"
        }
        set deck [tests::read_text [file join $tests::cases mirror_p14_small_units.sp]]
        set deck [string map [list @PDK_ROOT@ $tests::pdk_root @CELLS@ $cells] $deck]
        set folder [tests::folder units]
        tests::write_text [file join $folder units.sp] $deck
        set here [pwd]
        cd $folder
        set code [catch {exec ngspice -b units.sp 2>@1} unit_text options]
        cd $here
        if {$code} {
            unset unit_text
            return -options $options "ngspice failed on units.sp"
        }
    }
    return $unit_text
}

# ============================================================================
# Cases
# ============================================================================

test bench-probes-name-units {the deck's probes X4 and X2 are the input unit and an output unit} -body {
    set spice [tests::subcircuits [tests::read_text $cells]]
    set ring [dict get $spice mirror_p14_small lines]
    set core [dict get $spice mirror_p14_small_core lines]
    set probes {}
    foreach instance {X4 X2} {
        set line [lsearch -inline -index 0 $core $instance]
        lappend probes $instance [lrange $line 1 2]
    }
    list [lindex $ring 0 0] [lindex $ring 0 end] $probes
} -result {X1 mirror_p14_small_core {X4 {D1 G} X2 {D2 G}}}

test bench-input-unit-current {the input unit carries the forced 5 uA within 0.1 %} -body {
    set current [tests::figure [unit_output] input_unit_a]
    expr {abs(abs($current) / 5e-6 - 1) < 1e-3 ? "5 uA" : "$current A"}
} -result {5 uA}

# The two figures come from the same models, netlist and operating point.
# They differ by the junction leakage that the bench's sources carry and the
# unit currents do not, some 0.001 % of the current (the input unit reads
# 4.99994 uA of the 5 uA forced). A bench that divided by 2 or 8 in place of
# 4 would read +100 % or -50 %, and one that swapped input and output would
# read near -75 % or +300 %. A tolerance of 0.05 percentage points is some 40
# times that leakage and a thousandth of the smallest such fault.
test bench-ratio-error-from-unit-currents {the bench's ratio error at tt agrees with the unit currents within 0.05 points} -body {
    set bench [tests::figure [bench_output] ratio_error_small_pct]
    set input [tests::figure [unit_output] input_unit_a]
    set output [tests::figure [unit_output] output_unit_a]
    set units [expr {($output / $input - 1) * 100}]
    expr {abs($bench - $units) <= 0.05 ? "agree" :
          [format "bench %.4f %%, unit currents %.4f %%" $bench $units]}
} -result agree

tests::finish
