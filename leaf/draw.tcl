# ----------------------------------------------------------------------------
# draw.tcl   paint commands for the leaf cells
# ----------------------------------------------------------------------------
# Run in Magic from the project root: make leaves. Every leaf is painted box by
# box in um and saved as leaf/NAME.mag, or in the folder LEAF_OUT names. Magic's thick-oxide layer types
# (mvndiff, mvpdiff, mvpsubdiff, mvnsubdiff) carry the implants and the
# thick-oxide marker into GDS.

units microns
source leaf/leaf.tcl
set folder leaf
if {[info exists env(LEAF_OUT)]} {
    set folder $env(LEAF_OUT)
}

proc paint_box {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc label_box {text layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $text c $layer
    port make
}

proc start_leaf {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -silent
    box 0 0 0 0
}

proc save_leaf {name} {
    global folder
    property generator leaf/draw.tcl
    cellname filepath $name [file normalize $folder]
    save
}

# ============================================================================
# MOS leaf, one finger of W = 2 um and L = 2 um
# ============================================================================
# The gate runs from x 0.84 to 2.84, the channel from y 0.46 to 2.46. The
# source and drain columns are centred on the grid lines x 0.69 and 2.99, and
# the gate pad on y 2.99, which puts their contacts 0.065 um from the gate.

proc draw_mos {name polarity dummy} {
    start_leaf $name
    if {$polarity eq "n"} {
        set diff mvndiff
        set contact mvndiffc
    } else {
        set diff mvpdiff
        set contact mvpdiffc
        paint_box nwell 0 0 3.68 3.22
    }

    # Diffusion and gate
    paint_box $diff 0.34 0.46 3.34 2.46
    paint_box poly  0.84 0.16 2.84 3.155

    # Source and drain columns
    foreach x {0.605 2.905} {
        set x1 [expr {$x + 0.17}]
        paint_box $contact $x 0.52 $x1 2.40
        paint_box locali   $x 0.44 $x1 2.48
        paint_box viali    $x 0.52 $x1 2.40
        paint_box metal1   [expr {$x - 0.03}] 0.46 [expr {$x1 + 0.03}] 2.46
    }

    # Gate contact and pad
    paint_box polycont 1.00 2.905 2.68 3.075
    paint_box locali   0.92 2.905 2.76 3.075
    paint_box viali    1.00 2.905 2.68 3.075
    paint_box metal1   0.94 2.875 2.74 3.105

    if {$dummy} {
        # Gate, source and drain tied
        paint_box metal1 0.575 0.46 0.805 3.105
        paint_box metal1 2.875 0.46 3.105 3.105
        paint_box metal1 0.575 2.875 3.105 3.105
        label_box S metal1 0.575 0.46 0.805 2.46
    } else {
        label_box S metal1 0.575 0.46 0.805 2.46
        label_box D metal1 2.875 0.46 3.105 2.46
        label_box G metal1 0.94 2.875 2.74 3.105
    }
    save_leaf $name
}

# ============================================================================
# Input leaf, one finger of W = 5 um and L = 0.5 um
# ============================================================================
# The gate runs from x 0.90 to 1.40 and the channel from y 0.46 to 5.46. The
# source and drain columns are centred on the grid lines x 0.69 and 1.61, and
# the gate pad on y 5.98, which leaves 0.125 um from each contact to the gate.

proc draw_input {name dummy} {
    start_leaf $name
    paint_box nwell 0 0 2.30 6.21

    # Diffusion and gate
    paint_box mvpdiff 0.34 0.46 1.96 5.46
    paint_box poly    0.90 0.16 1.40 6.145

    # Source and drain columns
    foreach x {0.605 1.525} {
        set x1 [expr {$x + 0.17}]
        paint_box mvpdiffc $x 0.52 $x1 5.40
        paint_box locali   $x 0.44 $x1 5.48
        paint_box viali    $x 0.52 $x1 5.40
        paint_box metal1   [expr {$x - 0.03}] 0.46 [expr {$x1 + 0.03}] 5.46
    }

    # Gate contact and pad
    paint_box polycont 1.065 5.895 1.235 6.065
    paint_box locali   0.985 5.895 1.315 6.065
    paint_box viali    1.065 5.895 1.235 6.065
    paint_box metal1   0.90  5.865 1.40  6.095

    if {$dummy} {
        # Gate, source and drain tied
        paint_box metal1 0.575 0.46 0.805 6.095
        paint_box metal1 1.495 0.46 1.725 6.095
        paint_box metal1 0.575 5.865 1.725 6.095
        label_box S metal1 0.575 0.46 0.805 5.46
    } else {
        label_box S metal1 0.575 0.46 0.805 5.46
        label_box D metal1 1.495 0.46 1.725 5.46
        label_box G metal1 0.90 5.865 1.40 6.095
    }
    save_leaf $name
}

# ============================================================================
# Reset leaf, one finger of W = 10 um and L = 20 um
# ============================================================================
# The gate runs from x 0.925 to 20.925 and the channel from y 0.46 to 10.46.
# The source and drain columns are centred on the grid lines x 0.69 and
# 21.16, and the gate pad on y 11.04. Each contact stands 0.15 um from the
# gate, not 0.065 um as in the MOS leaf, so that both columns land on grid
# lines with a gate of exactly 20 um. An n-tap strip runs along the top of
# the leaf, because in an array of several rows the middle rows lie more
# than 15 um from the guard ring, the farthest that p-diffusion may lie
# from an n-tap (LU.3). It ties the leaf's n-well in local interconnect
# alone, so no pin of the leaf touches it.

proc draw_reset {name dummy} {
    start_leaf $name
    paint_box nwell 0 0 21.85 12.42

    # Diffusion and gate
    paint_box mvpdiff 0.34  0.46 21.51  10.46
    paint_box poly    0.925 0.16 20.925 11.205

    # Source and drain columns
    foreach x {0.605 21.075} {
        set x1 [expr {$x + 0.17}]
        paint_box mvpdiffc $x 0.52 $x1 10.40
        paint_box locali   $x 0.44 $x1 10.48
        paint_box viali    $x 0.52 $x1 10.40
        paint_box metal1   [expr {$x - 0.03}] 0.46 [expr {$x1 + 0.03}] 10.46
    }

    # Gate contact and pad
    paint_box polycont 1.085 10.955 20.765 11.125
    paint_box locali   1.005 10.955 20.845 11.125
    paint_box viali    1.085 10.955 20.765 11.125
    paint_box metal1   1.025 10.925 20.825 11.155

    # Well tap
    paint_box mvnsubdiff     0.34 11.50 21.51 11.91
    paint_box mvnsubdiffcont 0.60 11.62 21.25 11.79
    paint_box locali         0.52 11.62 21.33 11.79

    if {$dummy} {
        # Gate, source and drain tied
        paint_box metal1 0.575  0.46   0.805  11.155
        paint_box metal1 21.045 0.46   21.275 11.155
        paint_box metal1 0.575  10.925 21.275 11.155
        label_box S metal1 0.575 0.46 0.805 10.46
    } else {
        label_box S metal1 0.575  0.46   0.805  10.46
        label_box D metal1 21.045 0.46   21.275 10.46
        label_box G metal1 1.025  10.925 20.825 11.155
    }
    save_leaf $name
}

# ============================================================================
# Tap segments, 0.92 um square
# ============================================================================

proc draw_tap {name kind} {
    start_leaf $name
    if {$kind eq "psub"} {
        paint_box mvpsubdiff 0 0 0.92 0.92
        paint_box mvpsubdiffcont 0.375 0.375 0.545 0.545
    } else {
        paint_box nwell -0.34 -0.34 1.26 1.26
        paint_box mvnsubdiff 0 0 0.92 0.92
        paint_box mvnsubdiffcont 0.375 0.375 0.545 0.545
    }
    paint_box locali 0 0 0.92 0.92
    paint_box viali  0.375 0.375 0.545 0.545
    paint_box metal1 0 0 0.92 0.92
    label_box T metal1 0 0 0.92 0.92
    save_leaf $name
}

# ============================================================================
# MIM capacitor leaf, one plate of 4.84 um square
# ============================================================================
# The MIM contact is drawn 0.6 um inside the plate and its metal4 pad 0.06 um
# past the contact. A dummy's metal4 runs right to a via3 on the strip, 0.1
# um clear of the plate, which ties both plates together.

proc draw_cap {name dummy} {
    start_leaf $name

    # Bottom plate strip, plate and contact
    paint_box metal3 0    2.50 5.98 7.62
    paint_box mimcap 0.57 2.64 5.41 7.48
    paint_box mimcc  1.17 3.24 4.81 6.88
    paint_box metal4 1.11 3.18 4.87 6.94

    if {$dummy} {
        # Top plate tied to the strip
        paint_box metal4 4.87 4.85 5.88 5.27
        paint_box via3   5.51 4.90 5.83 5.22
        label_box B metal3 0 2.50 5.98 7.62
    } else {
        label_box C metal4 1.11 3.18 4.87 6.94
        label_box B metal3 0 2.50 5.98 7.62
    }
    save_leaf $name
}

# ============================================================================
# Resistor segments, xhigh_po of W = 0.35 um
# ============================================================================
# The body is xres between two xpc contact ends of 2.16 um. Each end carries a
# column of li to metal1 contacts under its pin. The dummy's tap column lies
# 0.515 um from its body, past the 0.48 um that poly resistors keep from
# diffusion.

proc draw_res {name dummy} {
    start_leaf $name
    set centre [expr {$dummy ? 1.38 : 0.46}]
    set left   [expr {$centre - 0.175}]
    set right  [expr {$centre + 0.175}]

    # Body and contact ends
    paint_box xpc  $left 0.135 $right 2.295
    paint_box xres $left 2.295 $right 7.135
    paint_box xpc  $left 7.135 $right 9.295

    # End pads
    foreach {y0 y1} {0.46 1.84 7.59 8.97} {
        paint_box viali  [expr {$centre - 0.085}] [expr {$y0 + 0.06}] \
            [expr {$centre + 0.085}] [expr {$y1 - 0.06}]
        paint_box metal1 [expr {$centre - 0.115}] $y0 [expr {$centre + 0.115}] $y1
    }

    if {$dummy} {
        # Tap column, tied to both ends
        paint_box mvpsubdiff     0.23  0.46 0.69  8.97
        paint_box mvpsubdiffcont 0.375 0.52 0.545 8.91
        paint_box locali         0.23  0.46 0.69  8.97
        paint_box viali          0.375 0.52 0.545 8.91
        paint_box metal1         0.23  0.46 0.69  8.97
        paint_box metal1         0.23  0.46 1.495 1.84
        paint_box metal1         0.23  7.59 1.495 8.97
        label_box B metal1 0.23 0.46 0.69 8.97
    } else {
        label_box R0 metal1 0.345 0.46 0.575 1.84
        label_box R1 metal1 0.345 7.59 0.575 8.97
    }
    save_leaf $name
}

# ============================================================================
# Resistor segments, n-diffusion of W = 0.42 um
# ============================================================================
# The body is ndiffres of 25.00 um between two ndiff contact ends of 1.50 um,
# all 0.42 um wide. Magic extracts l as the drawn body, the length that the
# kit's model takes. Each end carries a column of diffusion contacts under
# its pin. The dummy's tap is low-voltage psubdiff, like the body, and lies
# 0.48 um from it.

proc draw_res_nd {name dummy} {
    start_leaf $name
    set centre [expr {$dummy ? 1.38 : 0.46}]
    set left   [expr {$centre - 0.21}]
    set right  [expr {$centre + 0.21}]

    # Body and contact ends
    paint_box ndiff    $left 0.26  $right 1.76
    paint_box ndiffres $left 1.76  $right 26.76
    paint_box ndiff    $left 26.76 $right 28.26

    # End pads
    foreach {y0 y1} {0.32 1.70 26.82 28.20} {
        set x0 [expr {$centre - 0.085}]
        set x1 [expr {$centre + 0.085}]
        paint_box ndiffc $x0 [expr {$y0 + 0.06}] $x1 [expr {$y1 - 0.06}]
        paint_box locali $x0 [expr {$y0 - 0.02}] $x1 [expr {$y1 + 0.02}]
        paint_box viali  $x0 [expr {$y0 + 0.06}] $x1 [expr {$y1 - 0.06}]
        paint_box metal1 [expr {$centre - 0.115}] $y0 [expr {$centre + 0.115}] $y1
    }

    if {$dummy} {
        # Tap column, tied to both ends
        paint_box psubdiff     0.23  0.26 0.69  28.26
        paint_box psubdiffcont 0.375 0.38 0.545 28.14
        paint_box locali       0.23  0.30 0.69  28.22
        paint_box viali        0.375 0.38 0.545 28.14
        paint_box metal1       0.23  0.32 0.69  28.20
        paint_box metal1       0.23  0.32 1.495 1.70
        paint_box metal1       0.23  26.82 1.495 28.20
        label_box B metal1 0.23 0.32 0.69 28.20
    } else {
        label_box R0 metal1 0.345 0.32  0.575 1.70
        label_box R1 metal1 0.345 26.82 0.575 28.20
    }
    save_leaf $name
}

# ============================================================================
# Leaves
# ============================================================================

draw_mos nfet_m       n 0
draw_mos nfet_m_dummy n 1
draw_mos pfet_m       p 0
draw_mos pfet_m_dummy p 1
draw_input pfet_in       0
draw_input pfet_in_dummy 1
draw_reset pfet_reset       0
draw_reset pfet_reset_dummy 1
draw_tap ptap_seg psub
draw_tap ntap_seg nwell
draw_cap cap_unit       0
draw_cap cap_unit_dummy 1
draw_res res_seg       0
draw_res res_seg_dummy 1
draw_res_nd res_nd       0
draw_res_nd res_nd_dummy 1
quit -noprompt
