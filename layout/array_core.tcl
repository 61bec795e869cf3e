# ------------------------------------------------------------------------------
# array_core.tcl : cell array of the entropy macro in Magic
# ------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
# Cells are drawn in um about the centre of their nMOS row. The substrate tie
# line lies on the lower edge of the frame and the n-well tie line on the upper.
set rows        16
set columns     16
set cell_width  2.68
set cell_height 2.59
set frame_low   -0.83
set frame_high  1.76
set stack_width 16.6

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square of side 2*half about (x, y)
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# One device cell per size from the kit's generator. Gate contacts are left
# out, because the cells route their gates in poly.
proc device {generator width {fingers 1}} {
    return [magic::gencell_makecell sg13g2::$generator w $width l 0.13 nf $fingers \
                topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
}

proc place {cell name x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y] $orient
    identify $name
}

proc poly_contact {x y} {
    square poly $x $y 0.15
    square pc   $x $y 0.08
}

# Metal1 to Metal3 with a Metal2 landing of minimum area
proc via_stack {x y} {
    square via1 $x $y 0.10
    rect   m2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    square via2 $x $y 0.10
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
set access   [device sg13_lv_nmos 0.15]
set pulldown [device sg13_lv_nmos 0.30]
set pullup   [device sg13_lv_pmos 0.15]
set hold     [device sg13_lv_nmos 1.0]
set down     [device sg13_lv_nmos 1.0 16]
set up       [device sg13_lv_pmos 1.0 4]

# ------------------------------------------------------------------------------
# Cell body shared by the bit cell and the dummy
# ------------------------------------------------------------------------------
# One nMOS diffusion BL | access | q | pull-down | VSSC | pull-down | qb |
# access | BLB, and one pMOS diffusion q | pull-up | VDDC | pull-up | qb.
# The two halves are mirror images on a 0.51 um poly pitch.
proc cell_body {} {
    global access pulldown pullup cell_width frame_high
    place $access   acc_left   -0.795 0
    place $access   acc_right   0.795 0
    place $pulldown pd_left    -0.255 0
    place $pulldown pd_right    0.255 0
    place $pullup   pu_left    -0.285 1.10
    place $pullup   pu_right    0.285 1.10
    set half [expr {$cell_width / 2}]
    rect nwell -$half 0.55 $half $frame_high
}

proc finish_cell {raw name} {
    flatten $name
    load $name
    cellname delete $raw
}

# ------------------------------------------------------------------------------
# Bit cell
# ------------------------------------------------------------------------------
proc bit_cell {} {
    global cell_width frame_low frame_high
    load ns_bitcell_raw -silent
    cell_body
    set half [expr {$cell_width / 2}]

    # inverter gates, pull-down to pull-up in poly
    rect poly -0.35 0.25 -0.19 0.87
    rect poly  0.19 0.25  0.35 0.87

    # cross-coupling, q to the right gate and qb to the left one
    poly_contact  0.255 0.38
    poly_contact -0.255 0.72
    rect m1 -0.73 0.30  0.385 0.46
    rect m1 -0.385 0.64 0.73  0.80
    rect m1 -0.73 -0.105 -0.57 1.205
    rect m1  0.57 -0.105  0.73 1.205

    # wordline
    foreach side {-1 1} {
        set x [expr {$side * 0.795}]
        rect poly [expr {$x - 0.065}] -0.32 [expr {$x + 0.065}] -0.25
        poly_contact $x -0.46
    }
    rect m1 -$half -0.54 $half -0.38

    # bitlines on Metal2
    foreach side {-1 1} {
        set x [expr {$side * 1.08}]
        rect m1 [expr {$x - 0.15}] -0.105 [expr {$x + 0.15}] 0.20
        square via1 $x 0 0.10
        rect m2 [expr {$x - 0.10}] $frame_low [expr {$x + 0.10}] $frame_high
    }

    # row rails on Metal3
    rect m1 -0.15 -0.20 0.15 0.105
    via_stack 0 0
    rect m3 -$half -0.25 $half 0.25
    rect m1 -0.15 0.995 0.15 1.30
    via_stack 0 1.10
    rect m3 -$half 0.85 $half 1.35

    tag q  m1 -0.65 0.10
    tag qb m1  0.65 0.10
    finish_cell ns_bitcell_raw ns_bitcell
}

# ------------------------------------------------------------------------------
# Dummy cell
# ------------------------------------------------------------------------------
# Same devices, every nMOS terminal on VSS and every pMOS terminal on VDDA,
# so the extraction sees shorted dummies. The pull-down and pull-up gates are
# split for that.
proc dummy_cell {} {
    global frame_low frame_high
    load ns_dummy_raw -silent
    cell_body

    # nMOS to the substrate tie line, gates joined under the row
    # The left half of the wordline track stays free, for the wordline pins
    # that cross the dummy column at the array's left edge.
    rect poly -0.945 -0.61 0.945 -0.24
    poly_contact 0.795 -0.46
    rect m1 -1.23 -0.105 1.23 0.105
    rect m1  0.715 $frame_low  0.875 0

    # pMOS to the n-well tie line
    poly_contact -0.285 0.72
    poly_contact  0.285 0.72
    rect m1 -0.72 0.64 0.72 1.205
    rect m1 -0.15 1.205 0.15 1.30
    rect m1 -0.08 1.30 0.08 $frame_high
    finish_cell ns_dummy_raw ns_dummy
}

# ------------------------------------------------------------------------------
# Row stack
# ------------------------------------------------------------------------------
# Hold clamp, level-down nMOS (16 fingers of 1 um) and level-up pMOS (4 of
# 1 um) in one row pitch, gates on buses to the spines at the right.
set stack_spines {HOLD 0.45 STACK_N 10.95 STACK_P 14.35 VSS 15.15 VDDA 16.05}

proc row_stack {} {
    global hold down up frame_low frame_high stack_width
    load row_stack_raw -silent

    # hold clamp, VDDC up through Metal2
    place $hold hold 1.30 0.20
    rect m1 0.915 $frame_low 1.175 -0.23
    square via1 1.555 0.30 0.10
    rect m2 1.455 0.15 1.655 1.20
    square via2 1.555 1.05 0.10
    poly_contact 1.30 0.92
    rect m1 0.30 0.84 1.43 1.00
    rect m1 0.30 0.815 0.60 1.025
    square via1 0.45 0.92 0.10

    # level-down, even columns on VSS and odd ones on VSSC
    place $down down 6.23 0.20
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {2.15 + 0.51 * $k}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.13}] $frame_low [expr {$x + 0.13}] -0.23
        } else {
            via_stack $x 0
        }
    }
    rect poly 2.255 0.77 10.205 1.07
    for {set k 0} {$k < 16} {incr k} {
        square pc [expr {2.405 + 0.51 * $k}] 0.92 0.08
    }
    rect m1 2.275 0.84 11.10 1.00
    rect m1 10.80 0.815 11.10 1.025
    square via1 10.95 0.92 0.10

    # level-up, even columns on VDDA and odd ones on VDDC
    place $up up 12.67 0.60
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {11.65 + 0.51 * $k}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] $frame_high
        } else {
            rect m1 [expr {$x - 0.13}] 0.90 [expr {$x + 0.13}] 1.20
            via_stack $x 1.05
        }
    }
    rect poly 11.755 -0.33 13.585 -0.03
    for {set k 0} {$k < 4} {incr k} {
        square pc [expr {11.905 + 0.51 * $k}] -0.18 0.08
    }
    rect m1 11.775 -0.26 14.50 -0.10
    rect m1 14.20 -0.285 14.50 -0.075
    square via1 14.35 -0.18 0.10
    rect nwell 11.19 -0.30 14.15 $frame_high
    rect nwell 0 1.05 $stack_width $frame_high

    finish_cell row_stack_raw row_stack
}

bit_cell
dummy_cell
row_stack

# ------------------------------------------------------------------------------
# Array placement
# ------------------------------------------------------------------------------
# Physical rows 0 and 17 and columns -1 and 16 are the dummy ring. Odd rows
# stand upright, even rows are flipped, so each substrate tie line and each
# n-well is shared by two rows. Odd columns are mirrored.
proc column_x {column} {
    global cell_width
    return [expr {($column + 1.5) * $cell_width}]
}

proc row_origin {physical} {
    global cell_height frame_low frame_high
    if {$physical % 2} {
        return [expr {$physical * $cell_height - $frame_low}]
    }
    return [expr {$physical * $cell_height + $frame_high}]
}

proc row_orient {physical} {
    return [expr {$physical % 2 ? "0" : "v"}]
}

proc cell_orient {physical column} {
    set flip [expr {$physical % 2 == 0}]
    set mirror [expr {$column % 2 != 0}]
    if {$flip && $mirror} {return 180}
    if {$flip} {return v}
    if {$mirror} {return h}
    return 0
}

load array_core -silent
set stack_x [expr {($columns + 2) * $cell_width}]
set right_x [expr {$stack_x + $stack_width}]
set top_y   [expr {($rows + 2) * $cell_height}]

for {set physical 0} {$physical < $rows + 2} {incr physical} {
    set y [row_origin $physical]
    set row [expr {$physical - 1}]
    for {set column -1} {$column <= $columns} {incr column} {
        set x [column_x $column]
        set orient [cell_orient $physical $column]
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            place ns_dummy dummy_p${physical}_c[expr {$column + 1}] $x $y $orient
        } else {
            place ns_bitcell xr${row}c${column} $x $y $orient
        }
    }
    if {$row >= 0 && $row < $rows} {
        place row_stack xstack$row $stack_x $y [row_orient $physical]
    }
}

# ------------------------------------------------------------------------------
# Tie lines and spines
# ------------------------------------------------------------------------------
# Boundary p lies at p * cell_height: substrate ties (VSS) on odd p, n-well
# ties (VDDA) on even p.
proc boundary_lines {} {
    global rows cell_height right_x stack_x stack_spines
    set vss_x  [expr {$stack_x + [dict get $stack_spines VSS]}]
    set vdda_x [expr {$stack_x + [dict get $stack_spines VDDA]}]
    for {set p 0} {$p <= $rows + 2} {incr p} {
        set y [expr {$p * $cell_height}]
        rect m1 0 [expr {$y - 0.08}] $right_x [expr {$y + 0.08}]
        set x [expr {$p % 2 ? $vss_x : $vdda_x}]
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        square via1 $x $y 0.10
    }
}

# Every N+ area outside the n-well must lie within 20 um of a substrate tie
# (LU.b). One tie of two contacts is placed every tie_step along each VSS line.
proc substrate_ties {} {
    global rows cell_height right_x
    set tie_step 2.68
    for {set p 1} {$p <= $rows + 2} {incr p 2} {
        set y [expr {$p * $cell_height}]
        for {set x [expr {$tie_step / 2}]} {$x < $right_x - 0.5} {set x [expr {$x + $tie_step}]} {
            rect psd [expr {$x - 0.32}] [expr {$y - 0.15}] [expr {$x + 0.32}] [expr {$y + 0.15}]
            square psc [expr {$x - 0.17}] $y 0.08
            square psc [expr {$x + 0.17}] $y 0.08
        }
    }
}

# One n-well tie every well_step along each VDDA line. The well is carried
# past the upper and lower edges of the array, around the outer tie lines.
proc well_ties {} {
    global rows cell_height right_x
    set well_step 2.68
    set top [expr {($rows + 2) * $cell_height}]
    rect nwell 0 -0.45 $right_x 0.45
    rect nwell 0 [expr {$top - 0.45}] $right_x [expr {$top + 0.45}]
    for {set p 0} {$p <= $rows + 2} {incr p 2} {
        set y [expr {$p * $cell_height}]
        for {set x [expr {$well_step / 2}]} {$x < $right_x - 0.8} {set x [expr {$x + $well_step}]} {
            rect nsd [expr {$x - 0.50}] [expr {$y - 0.15}] [expr {$x + 0.50}] [expr {$y + 0.15}]
            foreach offset {-0.34 0 0.34} {
                square nsc [expr {$x + $offset}] $y 0.08
            }
        }
    }
}

proc spines {} {
    global stack_x top_y stack_spines
    dict for {name x} $stack_spines {
        set x [expr {$stack_x + $x}]
        set half [expr {$name in {VSS VDDA} ? 0.25 : 0.15}]
        rect m2 [expr {$x - $half}] -0.3 [expr {$x + $half}] [expr {$top_y + 0.3}]
        tag $name m2 $x [expr {$top_y + 0.15}]
    }
}

boundary_lines
substrate_ties
well_ties
spines

# ------------------------------------------------------------------------------
# Rails, bitlines and port labels
# ------------------------------------------------------------------------------
proc row_wiring {} {
    global rows cell_width stack_x
    set rail_end [expr {$stack_x + 14.0}]
    set left [expr {[column_x 0] - $cell_width / 2}]
    for {set row 0} {$row < $rows} {incr row} {
        set physical [expr {$row + 1}]
        set y [row_origin $physical]
        set sign [expr {$physical % 2 ? 1 : -1}]
        set vddc_y [expr {$y + $sign * 1.10}]
        set wl_y   [expr {$y - $sign * 0.46}]
        rect m3 $left [expr {$y - 0.25}] $rail_end [expr {$y + 0.25}]
        rect m3 $left [expr {$vddc_y - 0.25}] $rail_end [expr {$vddc_y + 0.25}]
        tag vssc$row m3 [expr {$left + 0.5}] $y
        tag vddc$row m3 [expr {$left + 0.5}] $vddc_y

        # wordline pin across the left dummy column on Metal2
        set via_x [expr {$left - 0.99}]
        rect m1 [expr {$via_x - 0.15}] [expr {$wl_y - 0.08}] $left [expr {$wl_y + 0.08}]
        rect m1 [expr {$via_x - 0.15}] [expr {$wl_y - 0.105}] [expr {$via_x + 0.15}] [expr {$wl_y + 0.105}]
        square via1 $via_x $wl_y 0.10
        rect m2 0 [expr {$wl_y - 0.15}] [expr {$via_x + 0.105}] [expr {$wl_y + 0.15}]
        tag WL$row m2 0.15 $wl_y
    }
}

proc column_wiring {} {
    global columns top_y
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        set sign [expr {$column % 2 ? -1 : 1}]
        foreach name [list BL$column BLB$column] offset {-1.08 1.08} {
            set bx [expr {$x + $sign * $offset}]
            rect m2 [expr {$bx - 0.10}] 0 [expr {$bx + 0.10}] $top_y
            tag $name m2 $bx 0.3
        }
    }
}

row_wiring
column_wiring

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "array_core: [box width] um x [box height] um"
gds write array_core.gds
quit -noprompt
