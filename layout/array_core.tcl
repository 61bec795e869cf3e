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
# Every shape of the bit cell is drawn about the cell's centre, and a rotation
# by 180 degrees about that centre maps each shape of one half onto the other.
# Rows and columns are placed by translation only. The pull-up active ends
# 0.72 um from the centre, and the poly ring about each n-well tie reaches
# 0.35 um into the cell, so Gat.d (0.07 um poly to active) sets the width at
# 2 * (0.72 + 0.07 + 0.35) um.
set rows        16
set columns     16
set cell_width  2.28
set cell_height 4.40
set stack_width 16.6
set stack_gap   1.2

# heights of the row lines above the centre (the lower ones are their images)
set strap_y     0.42
set row_y       1.10
set vssc_y      1.465
set wl_y        1.83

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

# (x1, y1, x2, y2) turned by 180 degrees about the origin
proc image {x1 y1 x2 y2} {
    return [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]]
}

# a shape and its image, so both halves are drawn from one list
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer {*}[image $x1 $y1 $x2 $y2]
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
# Bit cell
# ------------------------------------------------------------------------------
# Lower nMOS row (q half):  BL | access | q | pull-down | VSSC
# Middle pMOS row:          qb | pull-up (gate q) | VDDC | pull-up (gate qb) | q
# Upper nMOS row (qb half): the image of the lower row
# The n-well band is tied to VDDC at every column boundary, so q and qb see
# no well moving with VDDA while HOLD clamps the rails. wl_left and wl_right
# trim the wordline lines, and vddc_left the VDDC rail, for the dummy ring.
proc cell_body {{wl_left 0} {wl_right 0} {vddc_left 0}} {
    global access pulldown pullup cell_width strap_y row_y vssc_y wl_y
    set half [expr {$cell_width / 2}]

    # devices
    place $access   acc_q    -0.255 -$row_y
    place $pulldown pd_q      0.285 -$row_y
    place $access   acc_qb    0.255  $row_y
    place $pulldown pd_qb    -0.285  $row_y
    place $pullup   pu_q      0.285  0
    place $pullup   pu_qb    -0.285  0
    rect nwell -$half -0.46 $half 0.46

    # inverter gates, pull-down to pull-up in poly, and their strap contacts
    pair poly 0.22 -0.77 0.35 -0.255
    poly_contact  0.12 -$strap_y
    poly_contact -0.12  $strap_y

    # access gates down to the wordline lines
    pair poly -0.32 [expr {-$wl_y + 0.15}] -0.19 -1.355
    poly_contact -0.255 -$wl_y
    poly_contact  0.255  $wl_y

    # q: lower row, up the right side, across to the gate of the qb half
    rect m1 -0.05 -1.18 0.11 -0.68
    rect m1 -0.05 -0.84 0.65 -0.68
    rect m1  0.49 -0.84 0.65  0.50
    rect m1 -0.25  0.34 0.65  0.50
    # qb: the image of q
    rect m1 {*}[image -0.05 -1.18 0.11 -0.68]
    rect m1 {*}[image -0.05 -0.84 0.65 -0.68]
    rect m1 {*}[image  0.49 -0.84 0.65  0.50]
    rect m1 {*}[image -0.25  0.34 0.65  0.50]

    # VDDC from the shared pull-up source to the Metal3 rail through the centre
    rect m1 -0.145 -0.16 0.145 0.16
    via_stack 0 0
    rect m3 [expr {-$half + $vddc_left}] -0.25 $half 0.25

    # bitlines on Metal2
    pair m1 -0.80 [expr {-$row_y - 0.105}] -0.36 [expr {-$row_y + 0.105}]
    square via1 -0.54 -$row_y 0.10
    square via1  0.54  $row_y 0.10
    pair m2 -0.64 [expr {-$::cell_height / 2}] -0.44 [expr {$::cell_height / 2}]

    # VSSC lines on both long edges
    pair m1 0.46 [expr {-$vssc_y - 0.08}] 0.62 -1.02
    pair m1 -$half [expr {-$vssc_y - 0.08}] $half [expr {-$vssc_y + 0.08}]

    # wordline lines on both long edges, strapped at the row's left end
    foreach line [list -$wl_y $wl_y] {
        rect m1 [expr {-$half + $wl_left}] [expr {$line - 0.105}] [expr {$half - $wl_right}] [expr {$line + 0.105}]
    }
}

proc finish_cell {raw name} {
    flatten $name
    load $name
    cellname delete $raw
}

proc bit_cell {} {
    load ns_bitcell_raw -silent
    cell_body
    tag q  m1  0.57 -0.30
    tag qb m1 -0.57  0.30
    finish_cell ns_bitcell_raw ns_bitcell
}

# ------------------------------------------------------------------------------
# Dummy cells
# ------------------------------------------------------------------------------
# The dummy columns share the real row rails in a tied stored state: the
# gates of the qb half on VDDC and the access gates on VSS, so the dummy's own
# pull-down holds qb at VSSC, its own pull-up holds q at VDDC, and no dummy
# draws current from a starved rail. No storage node is strapped to a rail,
# because Magic gives a device with both diffusions on one net the whole net's
# diffusion and Metal1 as its junction. Their wordline lines are cut from the
# real ones by 0.18 um and tied to VSS at the array level. side is left or
# right.
proc dummy_column_cell {side} {
    global wl_y
    load ns_dummy_${side}_raw -silent
    if {$side eq "left"} {
        cell_body 0 0.325 0.55
    } else {
        cell_body 0.18 0
    }

    # qb half's gates off q and onto VDDC
    box values [um 0.145] [um 0.34] [um 0.49] [um 0.50]
    erase m1
    rect m1 -0.145 0.16 0.145 0.34
    finish_cell ns_dummy_${side}_raw ns_dummy_$side
}

# The dummy rows are the bit cell on rails of their own, tied to VSS.
proc dummy_row_cell {} {
    load ns_dummy_row_raw -silent
    cell_body
    finish_cell ns_dummy_row_raw ns_dummy_row
}

# ------------------------------------------------------------------------------
# Row stack
# ------------------------------------------------------------------------------
# Hold clamp, level-down nMOS (16 fingers of 1 um) and level-up pMOS (4 of
# 1 um), gates on buses to the spines at the right. Drawn about its own origin,
# which is placed 1.10 um below the row's centre: VSSC then lies on a Metal3
# line at the origin and VDDC on the row's centre rail.
set stack_spines {HOLD 0.45 STACK_N 10.95 STACK_P 14.35 VSS 15.15 VDDA 16.05}

proc row_stack {} {
    global hold down up stack_width
    load row_stack_raw -silent
    set low  -0.83
    set high  1.76

    # hold clamp, VDDC up through Metal2
    place $hold hold 1.30 0.20
    rect m1 0.915 -1.13 1.175 -0.23
    square via1 1.555 0.30 0.10
    rect m2 1.455 0.15 1.655 1.20
    square via2 1.555 1.05 0.10
    poly_contact 1.30 0.92
    rect m1 0.30 0.84 1.43 1.00
    rect m1 0.30 0.815 0.60 1.025
    square via1 0.45 0.92 0.10

    # level-down, even fingers on VSS and odd ones on VSSC
    place $down down 6.23 0.20
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {2.15 + 0.51 * $k}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.13}] -1.13 [expr {$x + 0.13}] -0.23
        } else {
            via_stack $x 0
        }
    }
    rect m1 0 -1.13 $stack_width -0.83
    rect poly 2.255 0.77 10.205 1.07
    for {set k 0} {$k < 16} {incr k} {
        square pc [expr {2.405 + 0.51 * $k}] 0.92 0.08
    }
    rect m1 2.275 0.84 11.10 1.00
    rect m1 10.80 0.815 11.10 1.025
    square via1 10.95 0.92 0.10

    # level-up, even fingers on VDDA and odd ones on VDDC
    place $up up 12.67 0.60
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {11.65 + 0.51 * $k}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] $high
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

    # VDDA bus with the well's ties, to the VDDA spine
    rect nwell 11.19 -0.30 14.15 2.20
    rect m1 11.30 [expr {$high - 0.08}] 16.20 [expr {$high + 0.08}]
    rect m1 15.90 [expr {$high - 0.105}] 16.20 [expr {$high + 0.105}]
    square via1 16.05 $high 0.10
    foreach x {12.00 13.35} {
        rect nsd [expr {$x - 0.50}] [expr {$high - 0.15}] [expr {$x + 0.50}] [expr {$high + 0.15}]
        foreach offset {-0.34 0 0.34} {
            square nsc [expr {$x + $offset}] $high 0.08
        }
    }

    finish_cell row_stack_raw row_stack
}

bit_cell
dummy_column_cell left
dummy_column_cell right
dummy_row_cell
row_stack

# ------------------------------------------------------------------------------
# Array placement
# ------------------------------------------------------------------------------
# Physical rows 0 and 17 and columns -1 and 16 are the dummy ring.
proc column_x {column} {
    global cell_width
    return [expr {($column + 1.5) * $cell_width}]
}

proc row_centre {physical} {
    global cell_height
    return [expr {($physical + 0.5) * $cell_height}]
}

load array_core -silent
set array_right [expr {($columns + 2) * $cell_width}]
set strap_x     [expr {$array_right + 0.5}]
set stack_x     [expr {$array_right + $stack_gap}]
set right_x     [expr {$stack_x + $stack_width}]
set top_y       [expr {($rows + 2) * $cell_height}]

for {set physical 0} {$physical < $rows + 2} {incr physical} {
    set y [row_centre $physical]
    set row [expr {$physical - 1}]
    for {set column -1} {$column <= $columns} {incr column} {
        set x [column_x $column]
        set name dummy_p${physical}_c[expr {$column + 1}]
        if {$row < 0 || $row >= $rows} {
            place ns_dummy_row $name $x $y
        } elseif {$column < 0} {
            place ns_dummy_left $name $x $y
        } elseif {$column >= $columns} {
            place ns_dummy_right $name $x $y
        } else {
            place ns_bitcell xr${row}c${column} $x $y
        }
    }
    if {$row >= 0 && $row < $rows} {
        place row_stack xstack$row $stack_x [expr {$y - $row_y}]
    }
}

# ------------------------------------------------------------------------------
# Ties and spines
# ------------------------------------------------------------------------------
# Every row boundary is a VSS line with a substrate tie at each column
# boundary, so every N+ area lies within one cell of a tie (LU.b) and every
# cell sees the same ties at its four corners.
proc boundary_lines {} {
    global rows cell_height right_x stack_x stack_spines
    set vss_x [expr {$stack_x + [dict get $stack_spines VSS]}]
    for {set p 0} {$p <= $rows + 2} {incr p} {
        set y [expr {$p * $cell_height}]
        rect m1 -0.40 [expr {$y - 0.08}] $right_x [expr {$y + 0.08}]
        rect m1 [expr {$vss_x - 0.15}] [expr {$y - 0.105}] [expr {$vss_x + 0.15}] [expr {$y + 0.105}]
        square via1 $vss_x $y 0.10
    }
}

proc substrate_ties {} {
    global rows columns cell_height cell_width
    set tie_step $cell_width
    set last [expr {($columns + 2) * $cell_width + 0.01}]
    for {set p 0} {$p <= $rows + 2} {incr p} {
        set y [expr {$p * $cell_height}]
        for {set x 0} {$x < $last} {set x [expr {$x + $tie_step}]} {
            rect psd [expr {$x - 0.32}] [expr {$y - 0.15}] [expr {$x + 0.32}] [expr {$y + 0.15}]
            square psc [expr {$x - 0.17}] $y 0.08
            square psc [expr {$x + 0.17}] $y 0.08
        }
    }
}

# An n-well tie at every inner column boundary of every row, on the row's
# VDDC rail through a via stack, with a Metal1 and a poly shield on VDDC
# between the neighbouring cells' nodes. A poly ring about the tie closes the
# shield across the row's centre line, where the pull-up gates of neighbouring
# cells would otherwise face each other. The outer boundaries carry none, so
# the wordline straps can pass at the left.
proc well_ties {} {
    global rows columns cell_height cell_width
    for {set physical 0} {$physical < $rows + 2} {incr physical} {
        set y [row_centre $physical]
        for {set k 1} {$k <= $columns + 1} {incr k} {
            set x [expr {$k * $cell_width}]
            rect nsd [expr {$x - 0.15}] [expr {$y - 0.21}] [expr {$x + 0.15}] [expr {$y + 0.21}]
            square nsc $x $y 0.08
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
            via_stack $x $y
            rect m1 [expr {$x - 0.08}] [expr {$y - 1.205}] [expr {$x + 0.08}] [expr {$y + 1.205}]
            foreach side {-1 1} {
                rect poly [expr {$x - 0.065}] [expr {$y + $side * 0.28}] [expr {$x + 0.065}] [expr {$y + $side * 1.40}]
                poly_contact $x [expr {$y + $side * 0.75}]

                # half ring, 0.07 um (Gat.d) off the tie's active, bars of 0.13 um
                rect poly [expr {$x - 0.35}] [expr {$y + $side * 0.28}] [expr {$x + 0.35}] [expr {$y + $side * 0.41}]
                rect poly [expr {$x - 0.35}] $y [expr {$x - 0.22}] [expr {$y + $side * 0.41}]
                rect poly [expr {$x + 0.22}] $y [expr {$x + 0.35}] [expr {$y + $side * 0.41}]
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
# Row ends
# ------------------------------------------------------------------------------
# Real rows: both VSSC lines strapped on Metal2 beside the array and carried
# to the stack on Metal3; VDDC runs on to the stack on its centre rail; both
# wordline lines join on Metal3 across the left dummy column.
proc real_row_ends {} {
    global rows cell_width cell_height strap_x stack_x right_x row_y vssc_y wl_y array_right
    set rail_end [expr {$stack_x + 14.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_centre [expr {$row + 1}]]
        set vssc_y_low [expr {$y - $row_y}]

        foreach side {-1 1} {
            set line [expr {$y + $side * $vssc_y}]
            rect m1 $array_right [expr {$line - 0.08}] [expr {$strap_x + 0.145}] [expr {$line + 0.08}]
            rect m1 [expr {$strap_x - 0.145}] [expr {$line - 0.105}] [expr {$strap_x + 0.145}] [expr {$line + 0.105}]
            square via1 $strap_x $line 0.10
        }
        rect m2 [expr {$strap_x - 0.10}] [expr {$y - $vssc_y - 0.15}] [expr {$strap_x + 0.10}] [expr {$y + $vssc_y + 0.15}]
        square via2 $strap_x $vssc_y_low 0.10
        rect m3 [expr {$strap_x - 0.145}] [expr {$vssc_y_low - 0.25}] $rail_end [expr {$vssc_y_low + 0.25}]
        rect m3 $array_right [expr {$y - 0.25}] $rail_end [expr {$y + 0.25}]
        tag vssc$row m3 [expr {$rail_end - 0.5}] $vssc_y_low
        tag vddc$row m3 [expr {$rail_end - 0.5}] $y

        # wordline: both lines up to Metal3 at column 0's left edge
        set edge $cell_width
        foreach side {-1 1} {
            set line [expr {$y + $side * $wl_y}]
            rect m1 [expr {$edge - 0.145}] [expr {$line - 0.105}] $edge [expr {$line + 0.105}]
            via_stack $edge $line
            rect m3 0.05 [expr {$line - 0.10}] [expr {$edge + 0.145}] [expr {$line + 0.10}]
        }
        rect m3 0.05 [expr {$y - $wl_y - 0.10}] 0.30 [expr {$y + $wl_y + 0.10}]
        tag WL$row m3 0.175 $y

        # dummy columns' wordline stubs to the boundary VSS lines
        foreach x [list 0.40 [expr {$array_right - 0.60}]] {
            rect m1 $x [expr {$y - $cell_height / 2}] [expr {$x + 0.16}] [expr {$y - $wl_y}]
            rect m1 $x [expr {$y + $wl_y}] [expr {$x + 0.16}] [expr {$y + $cell_height / 2}]
        }
    }
}

# Dummy rows: every rail line tied to VSS by one Metal1 bar beside the array
proc dummy_row_ends {} {
    global rows cell_height strap_x array_right vssc_y wl_y
    foreach physical [list 0 [expr {$rows + 1}]] {
        set y [row_centre $physical]
        foreach side {-1 1} {
            foreach {offset half} [list $vssc_y 0.08 $wl_y 0.105] {
                set line [expr {$y + $side * $offset}]
                rect m1 $array_right [expr {$line - $half}] $strap_x [expr {$line + $half}]
            }
        }
        rect m3 $array_right [expr {$y - 0.25}] [expr {$strap_x + 0.145}] [expr {$y + 0.25}]
        via_stack $strap_x $y
        rect m1 [expr {$strap_x - 0.145}] [expr {$y - $cell_height / 2}] [expr {$strap_x + 0.145}] [expr {$y + $cell_height / 2}]
    }
}

# The dummy columns' bitlines end on the lowest VSS line, below the array.
proc dummy_bitlines {} {
    global columns cell_width
    foreach column [list -1 $columns] {
        set x [column_x $column]
        foreach offset {-0.54 0.54} {
            set bx [expr {$x + $offset}]
            rect m2 [expr {$bx - 0.10}] -0.55 [expr {$bx + 0.10}] 0
            square via1 $bx -0.40 0.10
            rect m1 [expr {$bx - 0.145}] -0.505 [expr {$bx + 0.145}] -0.295
            rect m1 [expr {$bx - 0.08}] -0.40 [expr {$bx + 0.08}] 0
        }
    }
}

proc bitline_labels {} {
    global columns
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        foreach name [list BL$column BLB$column] offset {-0.54 0.54} {
            set bx [expr {$x + $offset}]
            rect m2 [expr {$bx - 0.10}] 0.2 [expr {$bx + 0.10}] 0.4
            tag $name m2 $bx 0.3
        }
    }
}

real_row_ends
dummy_row_ends
dummy_bitlines
bitline_labels

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "array_core: [box width] um x [box height] um"
gds write array_core.gds
quit -noprompt
