# ---------------------------------------------------------------------------
# ea_core.tcl    drawn error-amplifier core
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ea_core.tcl
# Run from the project root; the cell is written to build/.

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc place {device instance x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $instance
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::via${kind}_draw
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Coordinates on the 5 nm grid, in um
proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# MOS with its diffusion centred at y. The generator centres the whole cell,
# so a cell with one gate contact row turned off is shifted by half the
# difference; this puts every row of a block on one diffusion line.
proc mos {device instance x y args} {
    set shift [expr {[string match *pfet* $device] ? 0.18 : 0.155}]
    set top    [expr {[dict exists $args topc] ? [dict get $args topc] : 1}]
    set bottom [expr {[dict exists $args botc] ? [dict get $args botc] : 1}]
    if {!$top && $bottom} {
        set y [expr {$y - $shift}]
    } elseif {$top && !$bottom} {
        set y [expr {$y + $shift}]
    }
    place $device $instance [um $x] [um $y] guard 0 {*}$args
}

proc box_paint {layer x0 y0 x1 y1} {
    rect $layer [um $x0] [um $y0] [um $x1] [um $y1]
}

# Horizontal tap bar centred at y: diffusion, licon and li, with mcon and
# metal 1 along its length unless metal is 0
proc tap {well x0 x1 y {metal 1}} {
    lassign [dict get {psub {psd psc} nwell {nsd nsc}} $well] diffusion contact
    box_paint $diffusion $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    box_paint li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    box_paint $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    if {$metal} {
        box_paint mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
        box_paint m1 [expr {$x0 + 0.14}] [expr {$y - 0.115}] [expr {$x1 - 0.14}] [expr {$y + 0.115}]
    }
}

# One mcon from li to metal 1
proc contact {x y} {
    box_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    box_paint m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    via 1 [um $x] [um $y]
}

# Vertical metal 2 from (x, y0) to (x, y1) with a via 1 at each end
proc riser {x y0 y1} {
    via1 $x $y0
    via1 $x $y1
    box_paint m2 [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}]
}

# Terminal pad of metal 2, 0.6 um square, on a via 1; returns its point
proc terminal {x y {via 1}} {
    if {$via} {
        via1 $x $y
    }
    box_paint m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    return [list met2 [um $x] [um $y]]
}

# Metal 3 from one terminal point to another, up then across, with a via 2
# on each pad
proc join3 {from to} {
    lassign $from layer x0 y0
    lassign $to   layer x1 y1
    via 2 $x0 $y0
    via 2 $x1 $y1
    box_paint m3 [expr {$x0 - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x0 + 0.15}] [expr {max($y0, $y1) + 0.15}]
    box_paint m3 [expr {min($x0, $x1) - 0.15}] [expr {$y1 - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y1 + 0.15}]
}

# Via 2 and via 3 stacked on a metal 2 pad, with enough metal 3 between
# them for its minimum area
proc stack {x y} {
    via 2 [um $x] [um $y]
    via 3 [um $x] [um $y]
    box_paint m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Via array over a rectangle; Magic cuts it into single vias on output
proc via_box {kind x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    sky130::via${kind}_draw
}

# ---------------------------------------------------------------------------
# Stage 1
# ---------------------------------------------------------------------------

# Columns of 4.29 um (L = 4 plus one contact strip) are shared by the input
# pair, the cascodes and the mirror, so each drain runs straight down its own
# column. Strips -1 and 9 are the outer ends of the dummies.
proc draw_stage1 {x0 y0} {
    set lvt  sky130_fd_pr__pfet_01v8_lvt
    set pmos sky130_fd_pr__pfet_01v8
    set nmos sky130_fd_pr__nfet_01v8

    for {set k -1} {$k <= 9} {incr k} {
        set col($k) [expr {$x0 + 1.5 + ($k + 1) * 4.29}]
    }
    set pair    [expr {$y0 + 16.7}]
    set cascode [expr {$pair - 10.35}]
    set mirror  [expr {$cascode - 3.85}]
    set tail    [expr {$pair + 11.8}]
    set right   [expr {$col(9) + 1.8}]

    # input pair, A = xin1 (FB), B = xin2 (VREF), D A A B B B B A A D
    mos $lvt xin_dummy_left  [expr {$col(-1) + 2.145}] $pair w 15 l 4 nf 1 topc 0 botc 1
    mos $lvt xin1_left       $col(1) $pair w 15 l 4 nf 2 topc 0 botc 1
    mos $lvt xin2_left       $col(3) $pair w 15 l 4 nf 2 topc 1 botc 0
    mos $lvt xin2_right      $col(5) $pair w 15 l 4 nf 2 topc 1 botc 0
    mos $lvt xin1_right      $col(7) $pair w 15 l 4 nf 2 topc 0 botc 1
    mos $lvt xin_dummy_right [expr {$col(8) + 2.145}] $pair w 15 l 4 nf 1 topc 0 botc 1

    # pair gates
    box_paint m1 [expr {$col(0) + 0.165}] [expr {$pair - 7.935}] [expr {$col(8) - 0.165}] [expr {$pair - 7.705}]
    box_paint m1 [expr {$col(2) + 0.165}] [expr {$pair + 7.705}] [expr {$col(6) - 0.165}] [expr {$pair + 7.935}]
    box_paint m1 [expr {$col(-1) - 0.115}] [expr {$pair - 7.935}] [expr {$col(-1) + 0.3}] [expr {$pair - 7.3}]
    box_paint m1 [expr {$col(9) - 0.3}] [expr {$pair - 7.935}] [expr {$col(9) + 0.115}] [expr {$pair - 7.3}]

    # common source and its well
    foreach k {-1 0 2 4 6 8 9} {
        via1 $col($k) [expr {$pair + 5.0}]
    }
    box_paint m2 [expr {$col(-1) - 0.13}] [expr {$pair + 4.82}] [expr {$col(9) + 0.13}] [expr {$pair + 5.18}]
    foreach k {-1 0 8 9} {
        box_paint m1 [expr {$col($k) - 0.115}] [expr {$pair + 7.4}] [expr {$col($k) + 0.115}] [expr {$pair + 8.62}]
    }
    tap nwell [expr {$col(-1) - 0.3}] [expr {$col(9) + 0.3}] [expr {$pair + 8.505}]
    box_paint nwell [expr {$col(-1) - 0.6}] [expr {$pair - 8.8}] [expr {$col(9) + 0.6}] [expr {$pair + 8.95}]

    # second well tap under the gate row keeps every finger within 15 um of
    # a tap (LU.3); li only, tied through the dummies' gate straps
    tap nwell [expr {$col(-1) - 0.3}] [expr {$col(9) + 0.3}] [expr {$pair - 8.395}] 0
    foreach k {-1 9} {
        box_paint m1 [expr {$col($k) - 0.115}] [expr {$pair - 8.54}] [expr {$col($k) + 0.115}] [expr {$pair - 7.8}]
        contact $col($k) [expr {$pair - 8.395}]
    }

    # pair drains, n1 joined inside the row
    foreach k {1 3 5 7} {
        via1 $col($k) [expr {$pair - 6.5}]
    }
    box_paint m2 [expr {$col(3) - 0.13}] [expr {$pair - 6.68}] [expr {$col(5) + 0.13}] [expr {$pair - 6.32}]

    # drains down their columns to the cascodes
    foreach k {1 3 5 7} {
        riser $col($k) [expr {$pair - 6.5}] $cascode
    }

    # d1 across the columns and down to the mirror gates
    set gate_riser [expr {$col(4) + 1.0}]
    box_paint m1 [expr {$col(1) - 0.18}] [expr {$pair - 8.75}] [expr {$col(7) + 0.18}] [expr {$pair - 8.45}]
    via1 $col(1) [expr {$pair - 8.6}]
    via1 $col(7) [expr {$pair - 8.6}]
    riser $gate_riser [expr {$pair - 8.6}] [expr {$mirror - 1.525}]

    # cascodes, A = xc1, B = xc2, D A B B A D, one unit per column
    foreach k {-1 1 3 5 7 9} name {xc_dummy_left xc1_left xc2_left xc2_right xc1_right xc_dummy_right} {
        mos $nmos $name [expr {$col($k) + 0.645}] $cascode w 2 l 1 nf 1 topc 1 botc 0
    }
    box_paint m1 [expr {$col(1) + 0.165}] [expr {$cascode + 1.16}] [expr {$col(7) + 1.125}] [expr {$cascode + 1.39}]

    # cascode sources over to the mirror drains
    foreach k {1 3 5 7} {
        set source [expr {$col($k) + 1.29}]
        box_paint m1 [expr {$source - 0.115}] [expr {$cascode - 1.45}] [expr {$source + 0.115}] [expr {$cascode - 0.9}]
        box_paint m1 [expr {$col($k) - 0.115}] [expr {$cascode - 1.45}] [expr {$source + 0.115}] [expr {$cascode - 1.22}]
        box_paint m1 [expr {$col($k) - 0.115}] [expr {$mirror + 1.1}] [expr {$col($k) + 0.115}] [expr {$cascode - 1.22}]
    }

    # each of s1 and s2 joins its two columns on li under the tap
    set s1 [expr {$cascode - 1.845}]
    set s2 [expr {$cascode - 2.185}]
    box_paint li [expr {$col(1) - 0.085}] [expr {$s1 - 0.085}] [expr {$col(7) + 0.085}] [expr {$s1 + 0.085}]
    box_paint li [expr {$col(3) - 0.085}] [expr {$s2 - 0.085}] [expr {$col(5) + 0.085}] [expr {$s2 + 0.085}]
    foreach k {1 7} {
        contact $col($k) $s1
    }
    foreach k {3 5} {
        contact $col($k) $s2
    }

    # cascode dummies tied to VSS
    foreach k {-1 9} {
        box_paint m1 [expr {$col($k) - 0.115}] [expr {$cascode - 1.65}] [expr {$col($k) + 1.405}] [expr {$cascode + 1.39}]
        contact [expr {$col($k) + 0.645}] [expr {$cascode - 1.505}]
    }

    # mirror load, A = xm1, B = xm2, D A A B B B B A A D
    mos $nmos xm_dummy_left  [expr {$col(-1) + 2.145}] $mirror w 2.5 l 4 nf 1 topc 0 botc 1
    mos $nmos xm1_left       $col(1) $mirror w 2.5 l 4 nf 2 topc 0 botc 1
    mos $nmos xm2_left       $col(3) $mirror w 2.5 l 4 nf 2 topc 0 botc 1
    mos $nmos xm2_right      $col(5) $mirror w 2.5 l 4 nf 2 topc 0 botc 1
    mos $nmos xm1_right      $col(7) $mirror w 2.5 l 4 nf 2 topc 0 botc 1
    mos $nmos xm_dummy_right [expr {$col(8) + 2.145}] $mirror w 2.5 l 4 nf 1 topc 0 botc 1
    box_paint m1 [expr {$col(0) + 0.165}] [expr {$mirror - 1.64}] [expr {$col(8) - 0.165}] [expr {$mirror - 1.41}]
    box_paint m1 [expr {$col(-1) - 0.115}] [expr {$mirror - 1.64}] [expr {$col(-1) + 0.3}] [expr {$mirror - 1.0}]
    box_paint m1 [expr {$col(9) - 0.3}] [expr {$mirror - 1.64}] [expr {$col(9) + 0.115}] [expr {$mirror - 1.0}]

    # substrate tap between cascodes and mirror, li only so the sources cross it
    tap psub [expr {$col(-1) - 0.5}] [expr {$col(9) + 1.8}] [expr {$cascode - 1.505}] 0
    foreach k {-1 0 2 4 6 8 9} {
        box_paint m1 [expr {$col($k) - 0.115}] [expr {$mirror + 1.1}] [expr {$col($k) + 0.115}] [expr {$cascode - 1.36}]
        contact $col($k) [expr {$cascode - 1.505}]
    }

    # VSS return of the mirror's sources on metal 2, tied to both VSS
    # terminals. The li tap alone is some 3.4 kOhm end to end, which moved
    # VOUT by 2.6 mV with wire resistance extracted. Metal 3 bridges the
    # strap over the mirror's gate riser.
    set strap_low  [expr {$cascode - 2.9}]
    set strap_high [expr {$cascode - 0.9}]
    set strap_via  [expr {$cascode - 2.15}]
    set gap_low    [expr {$gate_riser - 0.45}]
    set gap_high   [expr {$gate_riser + 0.45}]
    foreach k {-1 0 2 4 6 8 9} {
        via1 $col($k) $strap_via
    }
    box_paint m2 [expr {$col(-1) - 0.3}] $strap_low $gap_low $strap_high
    box_paint m2 $gap_high $strap_low [expr {$col(9) + 0.945}] $strap_high
    foreach x [list [expr {$col(-1) + 0.645}] [expr {$col(9) + 0.645}]] {
        box_paint m2 [expr {$x - 0.3}] $strap_high [expr {$x + 0.3}] $cascode
    }
    via_box 2 [expr {$gap_low - 0.6}] [expr {$strap_low + 0.15}] [expr {$gap_low - 0.1}] [expr {$strap_high - 0.15}]
    via_box 2 [expr {$gap_high + 0.1}] [expr {$strap_low + 0.15}] [expr {$gap_high + 0.6}] [expr {$strap_high - 0.15}]
    box_paint m3 [expr {$gap_low - 0.65}] [expr {$strap_low + 0.15}] [expr {$gap_high + 0.65}] [expr {$strap_high - 0.15}]

    # tail, eight fingers between dummies at the right end of the block
    for {set j -1} {$j <= 9} {incr j} {
        set strip($j) [expr {$col(9) - (9 - $j) * 2.29}]
    }
    mos $pmos xt_dummy_left  [expr {$strip(-1) + 1.145}] $tail w 2 l 2 nf 1 topc 1 botc 0
    mos $pmos xt             $strip(4) $tail w 2 l 2 nf 8 topc 0 botc 1
    mos $pmos xt_dummy_right [expr {$strip(8) + 1.145}] $tail w 2 l 2 nf 1 topc 1 botc 0
    box_paint m1 [expr {$strip(0) + 0.165}] [expr {$tail - 1.435}] $right [expr {$tail - 1.205}]
    foreach j {0 2 4 6 8} {
        box_paint m1 [expr {$strip($j) - 0.115}] [expr {$tail + 0.9}] [expr {$strip($j) + 0.115}] [expr {$tail + 1.97}]
    }
    box_paint m1 [expr {$strip(-1) - 0.115}] [expr {$tail + 0.9}] [expr {$strip(0) + 0.115}] [expr {$tail + 1.97}]
    box_paint m1 [expr {$strip(8) - 0.115}] [expr {$tail + 0.9}] [expr {$strip(9) + 0.115}] [expr {$tail + 1.97}]
    foreach j {1 3 5 7} {
        via1 $strip($j) $tail
    }
    box_paint m2 [expr {$strip(1) - 0.13}] [expr {$tail - 0.18}] [expr {$strip(7) + 0.13}] [expr {$tail + 0.18}]
    riser $strip(1) $tail [expr {$pair + 8.505}]
    riser $strip(7) $tail [expr {$pair + 8.505}]
    tap nwell [expr {$strip(-1) - 0.4}] $right [expr {$tail + 1.855}]
    box_paint nwell [expr {$strip(-1) - 0.6}] [expr {$tail - 1.55}] [expr {$right + 0.2}] [expr {$tail + 2.3}]

    # terminals
    dict set terminals VIN   [list [terminal [expr {$col(9) + 1.0}] [expr {$tail + 1.855}]]]
    dict set terminals VSS   [list [terminal [expr {$col(-1) + 0.645}] $cascode] \
                                   [terminal [expr {$col(9) + 0.645}] $cascode]]
    dict set terminals VREF  [list [terminal $col(4) [expr {$pair + 7.82}]]]
    dict set terminals FB    [list [terminal $col(2) [expr {$pair - 7.82}]]]
    dict set terminals N1    [list [terminal $col(4) [expr {$pair - 6.5}] 0]]
    dict set terminals PBIAS [list [terminal [expr {$col(9) + 1.0}] [expr {$tail - 1.32}]]]
    dict set terminals NCAS  [list [terminal [expr {$col(6) + 0.645}] [expr {$cascode + 1.275}]]]
    dict set terminals bbox  [list $x0 $y0 [um [expr {$col(9) + 2.7}]] [um [expr {$tail + 3.0}]]]
    return $terminals
}

# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

# The PMOS row sits 7.3 um above the origin, as the stage 1 tail row sits
# 28.5 um above its own, so that the PBIAS units line up with the tail.
# The NMOS row brings every net up on metal 2 to three metal 1 tracks
# between the two rows.
proc draw_bias {x0 y0} {
    set pmos sky130_fd_pr__pfet_01v8
    set nmos sky130_fd_pr__nfet_01v8

    set row    [expr {$y0 + 7.3}]
    set ncas   [expr {$row - 2.0}]
    set enbd   [expr {$row - 2.5}]
    set nbias  [expr {$row - 3.0}]
    set pads   [expr {$row - 3.6}]
    set top    [expr {$row - 3.875}]
    set ground [expr {$top - 2.5}]

    # PBIAS units, D pd | cp D, at the tail pitch
    set strip(0) [expr {$x0 + 1.4}]
    set strip(1) [expr {$strip(0) + 2.29}]
    set strip(2) [expr {$strip(1) + 2.29}]
    set strip(3) [expr {$strip(2) + 1.0}]
    set strip(4) [expr {$strip(3) + 2.29}]
    set strip(5) [expr {$strip(4) + 2.29}]
    mos $pmos xpd_dummy [expr {$strip(0) + 1.145}] $row w 2 l 2 nf 1 topc 1 botc 0
    mos $pmos xpd       [expr {$strip(1) + 1.145}] $row w 2 l 2 nf 1 topc 0 botc 1
    mos $pmos xcp       [expr {$strip(3) + 1.145}] $row w 2 l 2 nf 1 topc 0 botc 1
    mos $pmos xcp_dummy [expr {$strip(4) + 1.145}] $row w 2 l 2 nf 1 topc 1 botc 0
    set clamp [expr {$strip(5) + 1.8}]
    mos $pmos xpc $clamp $row w 1 l 0.35 nf 1 topc 0 botc 1

    # PBIAS gate line, diode drain onto it, clamp drain over on metal 2
    box_paint m1 [expr {$x0 + 0.7}] [expr {$row - 1.435}] [expr {$strip(5) + 0.9}] [expr {$row - 1.205}]
    box_paint m1 [expr {$strip(2) - 0.115}] [expr {$row - 1.3}] [expr {$strip(2) + 0.115}] [expr {$row - 0.9}]
    via1 [expr {$clamp - 0.32}] $row
    box_paint m2 [expr {$clamp - 1.45}] [expr {$row - 0.18}] [expr {$clamp - 0.19}] [expr {$row + 0.18}]
    riser [expr {$clamp - 1.3}] $row [expr {$row - 1.32}]

    # VIN strips and dummies up to the well tap
    box_paint m1 [expr {$strip(0) - 0.115}] [expr {$row + 0.9}] [expr {$strip(1) + 0.115}] [expr {$row + 1.97}]
    box_paint m1 [expr {$strip(4) - 0.115}] [expr {$row + 0.9}] [expr {$strip(5) + 0.115}] [expr {$row + 1.97}]
    box_paint m1 [expr {$clamp + 0.205}] [expr {$row + 0.4}] [expr {$clamp + 0.435}] [expr {$row + 1.97}]
    tap nwell [expr {$strip(0) - 0.4}] [expr {$clamp + 0.9}] [expr {$row + 1.855}]
    box_paint nwell [expr {$strip(0) - 0.6}] [expr {$row - 1.55}] [expr {$clamp + 1.1}] [expr {$row + 2.3}]

    # xcp drain down to the NCAS track
    riser $strip(3) $row $ncas

    # The NBIAS diode and the PBIAS sink sit in stage 2's sink row, beside
    # the M12 units that they set; the clamp and the switch keep their places.
    for {set i 0} {$i <= 4} {incr i} {
        set chain($i) [expr {$x0 + 1.2 + $i * 2.29}]
    }

    # NBIAS clamp
    set gate [expr {$chain(4) + 1.3}]
    mos $nmos xnc $gate [expr {$top - 1.0}] w 2 l 0.15 nf 1 topc 1 botc 0
    riser $gate $pads $enbd
    box_paint m1 [expr {$gate + 0.105}] [expr {$top - 1.15}] [expr {$gate + 0.9}] [expr {$top - 0.85}]
    riser [expr {$gate + 0.75}] [expr {$top - 1.0}] $nbias
    set vss_strips [list [expr {$gate - 0.22}]]
    set vss_bottoms [list [expr {$top - 2.0}]]

    # IBIAS switch
    set switch [expr {$gate + 2.6}]
    mos $nmos xsw_ibias $switch [expr {$top - 0.5}] w 1 l 0.5 nf 1 topc 1 botc 0
    box_paint m1 [expr {$switch + 0.28}] [expr {$top - 0.65}] [expr {$switch + 1.05}] [expr {$top - 0.35}]
    riser [expr {$switch + 0.9}] [expr {$top - 0.5}] $nbias
    box_paint m1 [expr {$switch - 1.05}] [expr {$top - 0.65}] [expr {$switch - 0.28}] [expr {$top - 0.35}]
    riser $switch $pads [expr {$row - 1.3}]

    # NCAS replica, NCAS ct ncasb cb VSS, and its clamp apart: the clamp's
    # widened gate contact is too close to a shared strip
    set replica(0) [expr {$switch + 2.0}]
    set replica(1) [expr {$replica(0) + 1.29}]
    set replica(2) [expr {$replica(1) + 10.29}]
    set replica(3) [expr {$replica(2) + 1.22}]
    mos $nmos xct [expr {$replica(0) + 0.645}] [expr {$top - 0.5}] w 1 l 1 nf 1 topc 1 botc 0
    mos $nmos xcb [expr {$replica(1) + 5.145}] [expr {$top - 0.5}] w 1 l 10 nf 1 topc 1 botc 0
    mos $nmos xcc_ncas [expr {$replica(3) - 0.22}] [expr {$top - 0.5}] w 1 l 0.15 nf 1 topc 1 botc 0
    box_paint m1 [expr {$replica(0) - 0.115}] [expr {$pads - 0.115}] [expr {$replica(2) - 0.165}] [expr {$pads + 0.115}]
    box_paint m1 [expr {$replica(0) - 0.115}] [expr {$top - 0.2}] [expr {$replica(0) + 0.115}] $pads
    riser [expr {$replica(0) + 0.645}] $pads $ncas
    riser [expr {$replica(3) - 0.22}] $pads $enbd
    box_paint m1 [expr {$replica(3) + 0.105}] [expr {$top - 0.65}] [expr {$replica(3) + 0.9}] [expr {$top - 0.35}]
    riser [expr {$replica(3) + 0.75}] [expr {$top - 0.5}] $ncas
    lappend vss_strips $replica(2) [expr {$replica(3) - 0.44}]
    lappend vss_bottoms [expr {$top - 1.0}] [expr {$top - 1.0}]

    # tracks between the rows
    box_paint m1 [expr {$strip(3) - 0.18}] [expr {$ncas - 0.13}] [expr {$replica(3) + 0.93}] [expr {$ncas + 0.13}]
    box_paint m1 [expr {$gate - 0.18}] [expr {$enbd - 0.13}] [expr {$replica(3) - 0.04}] [expr {$enbd + 0.13}]
    box_paint m1 [expr {$chain(0) + 0.85}] [expr {$nbias - 0.13}] [expr {$switch + 1.08}] [expr {$nbias + 0.13}]

    # substrate tap under the row
    tap psub [expr {$x0 + 0.8}] [expr {$replica(3) + 1.2}] $ground 0
    foreach x $vss_strips bottom $vss_bottoms {
        box_paint m1 [expr {$x - 0.115}] [expr {$bottom + 0.1}] [expr {$x + 0.115}] [expr {$ground + 0.145}]
        contact $x $ground
    }

    # terminals
    dict set terminals VIN   [list [terminal [expr {$strip(3) - 0.5}] [expr {$row + 1.855}]]]
    dict set terminals VSS   [list [terminal $replica(2) $ground]]
    dict set terminals IBIAS [list [terminal [expr {$switch - 0.9}] [expr {$top - 0.5}]]]
    dict set terminals ENF   [list [terminal $switch [expr {$row - 1.3}] 0]]
    dict set terminals ENBD  [list [terminal [expr {$replica(0) + 3.0}] $enbd]]
    dict set terminals END   [list [terminal $clamp [expr {$row - 0.82}]]]
    dict set terminals PBIAS [list [terminal $strip(1) [expr {$row - 1.32}]]]
    dict set terminals NBIAS [list [terminal $chain(2) $nbias]]
    dict set terminals NCAS  [list [terminal [expr {$replica(0) + 5.0}] $ncas]]
    dict set terminals bbox  [list $x0 $y0 [um [expr {$replica(3) + 1.9}]] [um [expr {$row + 3.0}]]]
    return $terminals
}

# ---------------------------------------------------------------------------
# MIM arrays
# ---------------------------------------------------------------------------

# Units of w x w um abut in x and stand 0.6 um apart in y. The bottom plates
# join in one metal 3 sheet and the top plates in metal 4 columns that run
# down to a bus under the sheet, between the units' own bottom-plate strips.
# Offsets are those of the kit's generator: the plate's centre sits 0.73 um
# left of the unit's origin, and its top metal is w/2 - 0.195 high.
proc mim_array {prefix x y w nx ny bus_x0 bus_y0} {
    set cell   [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    set half_x [expr {$w / 2.0 + 0.93}]
    set half_y [expr {$w / 2.0 + 0.2}]
    set top_m4 [expr {$w / 2.0 - 0.195}]
    set gap    0.6
    set pitch_x [expr {2 * $half_x}]
    set pitch_y [expr {2 * $half_y + $gap}]
    set width   [expr {$nx * $pitch_x}]
    set height  [expr {$ny * $pitch_y - $gap}]
    set bus_y1  [expr {$y - 0.5}]

    # units
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set ox [expr {$x + $half_x + $i * $pitch_x}]
            set oy [expr {$y + $half_y + $j * $pitch_y}]
            box values ${ox}um ${oy}um ${ox}um ${oy}um
            getcell $cell child 0 0
            identify ${prefix}_${i}_${j}
        }
    }

    # bottom plates
    for {set j 0} {$j < $ny - 1} {incr j} {
        set gy [expr {$y + ($j + 1) * $pitch_y - $gap}]
        rect m3 $x $gy [expr {$x + $width}] [expr {$gy + $gap}]
    }

    # top plates
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {$x + $half_x + $i * $pitch_x - 0.73}]
        set lowest [expr {$y + $half_y - $top_m4}]
        rect m4 [expr {$cx - 2}] $bus_y1 [expr {$cx + 2}] $lowest
        for {set j 0} {$j < $ny - 1} {incr j} {
            set oy [expr {$y + $half_y + $j * $pitch_y}]
            rect m4 [expr {$cx - 2}] [expr {$oy + $top_m4}] [expr {$cx + 2}] [expr {$oy + $pitch_y - $top_m4}]
        }
    }
    rect m4 $bus_x0 $bus_y0 [expr {$cx + 2}] $bus_y1

    return [dict create width $width height $height]
}

# Top-plate stack from a resistor head's metal 1 up to the metal 4 bus,
# with a metal 3 pad kept 1.2 um or more below the bottom-plate sheet
proc plate_stack {x y} {
    via 1 $x $y
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# ---------------------------------------------------------------------------
# Compensation: Cc array, Rc and the power-down tie of n1 to VOUT
# ---------------------------------------------------------------------------

proc draw_compensation {x0 y0} {
    set xc [expr {$x0 + 3.0}]
    set yr [expr {$y0 + 15.6}]
    set yn [expr {$y0 + 34.0}]
    set yp [expr {$y0 + 39.5}]
    set xa [expr {$x0 + 7.0}]
    set ya [expr {$y0 + 2.6}]

    # Rc, cm at the lower head
    place sky130_fd_pr__res_high_po_0p69 xrc $xc $yr w 0.69 l 25 guard 1 viagl 100
    set yb [expr {$yr - 14.85}]
    rect m1 [expr {$xc - 0.295}] [expr {$yr - 15.1}] [expr {$xc + 0.295}] [expr {$yr - 14.55}]
    plate_stack $xc $yb

    # Cc, 4 x 4 units of 27.4 um
    set array [mim_array xcc $xa $ya 27.4 4 4 [expr {$xc - 0.4}] [expr {$y0 + 0.3}]]
    set right [expr {$xa + [dict get $array width]}]
    set top   [expr {$ya + [dict get $array height]}]
    rect m3 [expr {$xa - 1.5}] $ya $xa $top

    # power-down switches, source strips left on VOUT, drain strips right on n1
    place sky130_fd_pr__nfet_01v8 xtn $xc $yn w 1 l 0.15 nf 1 guard 1 botc 0 viagb 100
    place sky130_fd_pr__pfet_01v8 xtp $xc $yp w 1 l 0.15 nf 1 guard 1 botc 0 viagb 100
    set sdn [expr {$yn - 0.155}]
    set sdp [expr {$yp - 0.18}]
    foreach sd [list $sdn $sdp] {
        rect m1 [expr {$xc - 1.6}] [expr {$sd - 0.125}] [expr {$xc - 0.105}] [expr {$sd + 0.125}]
        rect m1 [expr {$xc + 0.105}] [expr {$sd - 0.125}] [expr {$xc + 1.6}] [expr {$sd + 0.125}]
    }

    # n1
    rect m1 [expr {$xc - 0.295}] [expr {$yr + 13.5}] [expr {$xc + 1.6}] [expr {$yr + 14.55}]
    rect m1 [expr {$xc + 1.35}] [expr {$yr + 13.5}] [expr {$xc + 1.6}] [expr {$y0 + 42.0}]
    via 1 [expr {$xc + 1.475}] [expr {$y0 + 41.8}]
    rect m2 [expr {$xc + 1.075}] [expr {$y0 + 41.4}] [expr {$xc + 1.875}] [expr {$y0 + 42.2}]

    # VOUT from the switches to the bottom-plate sheet
    rect m1 [expr {$xc - 1.6}] [expr {$sdn - 0.125}] [expr {$xc - 1.35}] [expr {$sdp + 0.125}]
    via 1 [expr {$xc - 1.475}] [expr {$y0 + 36.9}]
    rect m2 [expr {$xc - 1.605}] [expr {$y0 + 36.72}] [expr {$xa - 0.6}] [expr {$y0 + 37.08}]
    via 2 [expr {$xa - 0.75}] [expr {$y0 + 36.9}]

    # VSS from Rc's ring and the nfet's ring
    rect m2 [expr {$x0 + 0.2}] [expr {$y0 + 0.5}] [expr {$x0 + 1.0}] [expr {$y0 + 33.3}]
    rect m1 [expr {$x0 + 0.42}] [expr {$yr - 0.15}] [expr {$xc - 1.025}] [expr {$yr + 0.15}]
    via 1 [expr {$x0 + 0.6}] $yr
    set tie [expr {$yn - 1.13}]
    rect m1 [expr {$xc - 1.18}] [expr {$tie - 0.115}] [expr {$xc - 0.765}] [expr {$tie + 0.115}]
    via 1 [expr {$xc - 1.0}] $tie
    rect m2 [expr {$x0 + 0.2}] [expr {$tie - 0.18}] [expr {$xc - 0.87}] [expr {$tie + 0.18}]

    # VIN from the pfet's ring
    set tie [expr {$yp - 1.155}]
    rect m1 [expr {$xc - 1.18}] [expr {$tie - 0.115}] [expr {$xc - 0.765}] [expr {$tie + 0.115}]
    via 1 [expr {$xc - 1.0}] $tie
    rect m2 [expr {$x0 + 0.2}] [expr {$tie - 0.18}] [expr {$xc - 0.87}] [expr {$tie + 0.18}]
    rect m2 [expr {$x0 + 0.2}] [expr {$tie - 0.4}] [expr {$x0 + 1.0}] [expr {$tie + 0.4}]

    # ENBD and END gates
    set gate [expr {$yn + 0.505}]
    rect m1 [expr {$xc - 0.145}] $gate [expr {$xc + 0.145}] [expr {$y0 + 36.43}]
    via 1 $xc [expr {$y0 + 36.3}]
    rect m2 [expr {$x0 + 0.2}] [expr {$y0 + 36.12}] [expr {$xc + 0.13}] [expr {$y0 + 36.48}]
    rect m2 [expr {$x0 + 0.2}] [expr {$y0 + 35.9}] [expr {$x0 + 1.0}] [expr {$y0 + 36.7}]
    set gate [expr {$yp + 0.525}]
    rect m1 [expr {$xc - 0.145}] $gate [expr {$xc + 0.145}] [expr {$y0 + 41.63}]
    via 1 $xc [expr {$y0 + 41.5}]
    rect m2 [expr {$x0 + 0.2}] [expr {$y0 + 41.32}] [expr {$xc + 0.13}] [expr {$y0 + 41.68}]
    rect m2 [expr {$x0 + 0.2}] [expr {$y0 + 41.1}] [expr {$x0 + 1.0}] [expr {$y0 + 41.9}]

    set left [expr {$x0 + 0.6}]
    return [dict create \
        VOUT [list [list met3 [expr {$xa - 0.75}] [expr {($ya + $top) / 2.0}]]] \
        N1   [list [list met2 [expr {$xc + 1.475}] [expr {$y0 + 41.8}]]] \
        VSS  [list [list met2 $left [expr {$y0 + 16.9}]]] \
        VIN  [list [list met2 $left [expr {$yp - 1.155}]]] \
        ENBD [list [list met2 $left [expr {$y0 + 36.3}]]] \
        END  [list [list met2 $left [expr {$y0 + 41.5}]]] \
        bbox [list $x0 $y0 $right $top]]
}

# ---------------------------------------------------------------------------
# Damping: stage 2's Rd and Cd array from GATE to VIN
# ---------------------------------------------------------------------------

proc draw_damping {x0 y0} {
    set xc [expr {$x0 + 3.0}]
    set yr [expr {$y0 + 15.6}]
    set xa [expr {$x0 + 5.5}]
    set ya [expr {$y0 + 2.6}]

    # Rd, dd at the lower head
    place sky130_fd_pr__res_high_po_0p69 xrd $xc $yr w 0.69 l 25 guard 1 viagl 100
    set yb [expr {$yr - 14.85}]
    rect m1 [expr {$xc - 0.295}] [expr {$yr - 15.1}] [expr {$xc + 0.295}] [expr {$yr - 14.55}]
    plate_stack $xc $yb

    # Cd, 4 x 4 units of 29.9 um
    set array [mim_array xcd $xa $ya 29.9 4 4 [expr {$xc - 0.4}] [expr {$y0 + 0.3}]]
    set right [expr {$xa + [dict get $array width]}]
    set top   [expr {$ya + [dict get $array height]}]
    rect m3 [expr {$xa - 1.5}] $ya $xa $top

    # GATE at the upper head
    rect m1 [expr {$xc - 0.295}] [expr {$yr + 14.55}] [expr {$xc + 0.295}] [expr {$yr + 16.0}]
    via 1 $xc [expr {$yr + 15.8}]
    rect m2 [expr {$xc - 0.4}] [expr {$yr + 15.4}] [expr {$xc + 0.4}] [expr {$yr + 16.2}]

    # VSS from Rd's ring
    rect m2 [expr {$x0 + 0.2}] [expr {$y0 + 0.5}] [expr {$x0 + 1.0}] [expr {$y0 + 30.7}]
    rect m1 [expr {$x0 + 0.42}] [expr {$yr - 0.15}] [expr {$xc - 1.025}] [expr {$yr + 0.15}]
    via 1 [expr {$x0 + 0.6}] $yr

    return [dict create \
        VIN  [list [list met3 [expr {$xa - 0.75}] [expr {($ya + $top) / 2.0}]]] \
        GATE [list [list met2 $xc [expr {$yr + 15.8}]]] \
        VSS  [list [list met2 [expr {$x0 + 0.6}] $yr]] \
        bbox [list $x0 $y0 $right $top]]
}

# ---------------------------------------------------------------------------
# Stage 2: class-A devices, Rs, M9 and the M10/M11 mirror
# ---------------------------------------------------------------------------

# Rs fills the left of the block as one snake from the kit's generator, so
# it extracts as one resistor with two heads. The sink row runs along the
# bottom, with M9 and the mirror's well side by side above it. The right
# side is left free for the fast path.
proc draw_stage2 {x0 y0} {
    set pmos sky130_fd_pr__pfet_01v8
    set nmos sky130_fd_pr__nfet_01v8
    set lvt  sky130_fd_pr__nfet_01v8_lvt

    set sink    [expr {$y0 + 3.0}]
    set ground  [expr {$sink + 2.855}]
    set rail    [expr {$y0 + 6.6}]
    set row     [expr {$y0 + 9.0}]
    set well    [expr {$row + 2.005}]
    set gate9   [expr {$y0 + 9.2}]
    set source9 [expr {$gate9 - 2.8}]
    set x9      [expr {$x0 + 25.2}]
    set length9 2.0
    set xc      [expr {$x9 + 9.0}]
    set switch  [expr {$x0 + 21.5}]
    set pullup  [expr {$xc + 5.0}]
    set link    [expr {$xc + 3.8}]
    set jog     [expr {$xc + 4.4}]
    set column  [expr {$xc + 6.8}]
    for {set j 0} {$j <= 12} {incr j} {
        set strip($j) [expr {$column + ($j - 8) * 2.29}]
    }
    for {set j 0} {$j <= 12} {incr j} {
        set pstrip($j) [expr {$xc + ($j - 6) * 0.54}]
    }
    set right [expr {$strip(12) + 1.1}]

    # Rs, s9 at the left head and sw at the right
    # Magic extracts the snake's bends short: legs of 10.5 um gave 166.05 um,
    # outside LVS's 1 %, so the legs are drawn 10.62 um for 167.97 um.
    set rx [expr {$x0 + 9.95}]
    set ry [expr {$y0 + 7.72}]
    place sky130_fd_pr__res_high_po_0p69 xrs [um $rx] [um $ry] w 0.69 l 10.62 nx 16 guard 1 snake 1
    set head  [expr {$ry - 5.51}]
    set left  [expr {$rx - 8.775}]
    set headr [expr {$rx + 8.775}]
    set ring  [expr {$rx + 9.685}]

    # sink row on one diffusion, all at M12's unit of 4/2 um with the gate
    # contacts at the bottom: D xnd M12 x 8 xpn D. Each end unit's drain faces
    # out, so its dummy is tied to that drain (NBIAS, PBIAS) and carries no
    # current.
    mos $nmos xnd_dummy [expr {$strip(0) + 1.145}] $sink w 4 l 2 nf 1 topc 0 botc 1
    mos $nmos xnd       [expr {$strip(1) + 1.145}] $sink w 4 l 2 nf 1 topc 0 botc 1
    mos $nmos xm12      $strip(6) $sink w 4 l 2 nf 8 topc 0 botc 1
    mos $nmos xpn       [expr {$strip(10) + 1.145}] $sink w 4 l 2 nf 1 topc 0 botc 1
    mos $nmos xpn_dummy [expr {$strip(11) + 1.145}] $sink w 4 l 2 nf 1 topc 1 botc 0

    # NBIAS gate line, with the diode's drain and its dummy down onto it
    box_paint m1 [expr {$strip(0) - 0.5}] [expr {$sink - 2.39}] [expr {$strip(11) - 0.165}] [expr {$sink - 2.16}]
    box_paint m1 [expr {$strip(0) - 0.5}] [expr {$sink - 2.405}] [expr {$strip(0) + 0.115}] [expr {$sink - 1.5}]
    box_paint m1 [expr {$strip(1) - 0.115}] [expr {$sink - 2.39}] [expr {$strip(1) + 0.115}] [expr {$sink - 1.5}]

    # sources up to the tap, drains onto the GATE bus
    foreach j {2 4 6 8 10} {
        box_paint m1 [expr {$strip($j) - 0.115}] [expr {$sink + 1.9}] [expr {$strip($j) + 0.115}] [expr {$ground + 0.115}]
    }
    foreach j {3 5 7 9} {
        via1 $strip($j) $sink
    }
    box_paint m2 [expr {$strip(3) - 0.13}] [expr {$sink - 0.18}] [expr {$strip(10) + 0.9}] [expr {$sink + 0.18}]
    tap psub [expr {$switch - 0.3}] [expr {$strip(10) + 0.4}] $ground

    # PBIAS sink's drain, its dummy's gate across the top, out on metal 2
    box_paint m1 [expr {$strip(11) - 0.115}] [expr {$sink + 1.9}] [expr {$strip(12) + 0.115}] [expr {$sink + 2.5}]
    via1 $strip(12) $sink

    # power-down switch under M9, sw on the left strip
    mos $nmos xsw_rs $switch $sink w 2 l 0.5 nf 1 topc 0 botc 1
    box_paint m1 [expr {$switch + 0.28}] [expr {$sink + 0.9}] [expr {$switch + 0.51}] [expr {$ground + 0.115}]
    box_paint m1 [expr {$headr - 0.115}] [expr {$head - 0.115}] [expr {$switch - 0.28}] [expr {$head + 0.115}]
    contact $headr $head

    # s9 from the far head along the bottom of Rs
    contact $left $head
    via1 $left $head
    box_paint m2 [expr {$left - 0.13}] [expr {$head - 0.13}] [expr {$x0 + 20.45}] [expr {$head + 0.13}]
    box_paint m2 [expr {$x0 + 20.15}] [expr {$head - 0.13}] [expr {$x0 + 20.45}] $source9
    via1 [expr {$x0 + 20.3}] $source9

    # ring tied to the sink's tap
    contact $ring $ground
    box_paint m1 [expr {$ring - 0.115}] [expr {$ground - 0.115}] [expr {$switch}] [expr {$ground + 0.115}]

    # M9, sources joined under the device
    set pitch9 [expr {$length9 + 0.29}]
    mos $lvt xm9 $x9 $gate9 w 5 l $length9 nf 2 topc 1 botc 0
    box_paint m1 [expr {$x0 + 20.15}] [expr {$source9 - 0.115}] [expr {$x9 + $pitch9 + 0.115}] [expr {$source9 + 0.115}]
    foreach dx [list -$pitch9 $pitch9] {
        box_paint m1 [expr {$x9 + $dx - 0.115}] [expr {$source9 - 0.115}] [expr {$x9 + $dx + 0.115}] [expr {$gate9 - 2.4}]
    }
    box_paint m1 [expr {$x9 - $pitch9 + 0.165}] [expr {$gate9 + 2.66}] [expr {$x9 + $pitch9 - 0.165}] [expr {$gate9 + 2.89}]

    # mirror, D B B A B B D with A = M10 and B = M11, two fingers a unit
    mos $pmos xm11_dummy_left  [expr {$xc - 2.97}] $row w 2 l 0.25 nf 1 topc 1 botc 0
    mos $pmos xm11a            $pstrip(2)  $row w 2 l 0.25 nf 2
    mos $pmos xm11b            $pstrip(4)  $row w 2 l 0.25 nf 2
    mos $pmos xm10             $pstrip(6)  $row w 2 l 0.25 nf 2
    mos $pmos xm11c            $pstrip(8)  $row w 2 l 0.25 nf 2
    mos $pmos xm11d            $pstrip(10) $row w 2 l 0.25 nf 2
    mos $pmos xm11_dummy_right [expr {$xc + 2.97}] $row w 2 l 0.25 nf 1 topc 0 botc 1

    # source, drain and diode buses on metal 2
    foreach j {0 1 3 5 7 9 11 12} {
        via1 $pstrip($j) [expr {$row + 0.55}]
    }
    foreach j {2 4 8 10} {
        via1 $pstrip($j) [expr {$row - 0.55}]
    }
    via1 $pstrip(6) $row
    box_paint m2 [expr {$pstrip(0) - 0.13}] [expr {$row + 0.37}] [expr {$pstrip(12) + 0.13}] [expr {$row + 0.73}]
    box_paint m2 [expr {$pstrip(2) - 0.13}] [expr {$row - 0.73}] [expr {$jog + 0.15}] [expr {$row - 0.37}]
    box_paint m2 [expr {$x9 - 0.13}] [expr {$row - 0.13}] [expr {$link + 0.13}] [expr {$row + 0.13}]
    via1 $x9 $row
    via1 $link $row

    # d9 gate lines, top and bottom, joined round the right end
    box_paint m1 [expr {$xc - 2.035}] [expr {$row + 1.205}] [expr {$link + 0.115}] [expr {$row + 1.435}]
    box_paint m1 [expr {$xc - 2.575}] [expr {$row - 1.435}] [expr {$xc + 2.035}] [expr {$row - 1.205}]
    box_paint m1 [expr {$xc + 1.745}] [expr {$row - 2.015}] [expr {$xc + 2.035}] [expr {$row - 1.205}]
    box_paint m1 [expr {$xc + 1.745}] [expr {$row - 2.015}] [expr {$link + 0.115}] [expr {$row - 1.785}]
    box_paint m1 [expr {$link - 0.115}] [expr {$row - 2.015}] [expr {$link + 0.115}] [expr {$row + 1.435}]

    # dummies to VIN
    box_paint m1 [expr {$pstrip(0) - 0.115}] [expr {$row + 0.9}] [expr {$pstrip(1) + 0.115}] [expr {$well + 0.115}]
    box_paint m1 [expr {$xc + 3.0}] [expr {$row - 1.435}] [expr {$pstrip(12) + 0.115}] [expr {$row - 0.9}]

    # pull-up, VIN up to the tap and GATE over to the sink column
    mos $pmos xpu $pullup $row w 1 l 0.15 nf 1 topc 0 botc 1
    box_paint m1 [expr {$pullup - 0.335}] [expr {$row + 0.4}] [expr {$pullup - 0.105}] [expr {$well + 0.115}]
    via1 [expr {$pullup + 0.22}] [expr {$row + 0.2}]
    box_paint m2 [expr {$jog - 0.15}] [expr {$row - 0.73}] [expr {$jog + 0.15}] [expr {$row + 0.33}]
    box_paint m2 [expr {$jog - 0.15}] [expr {$row + 0.07}] [expr {$column + 0.15}] [expr {$row + 0.33}]
    box_paint m2 [expr {$column - 0.15}] $sink [expr {$column + 0.15}] [expr {$row + 1.6}]

    # well and its tap
    tap nwell [expr {$x9 + 5.3}] [expr {$pullup + 0.6}] $well
    box_paint nwell [expr {$x9 + 5.0}] [expr {$row - 1.6}] [expr {$pullup + 0.9}] [expr {$well + 0.45}]

    # END from the pull-up's gate to the switch's gate
    via1 $pullup [expr {$row - 0.82}]
    via1 $switch [expr {$sink - 1.275}]
    box_paint m2 [expr {$pullup - 0.15}] [expr {$rail - 0.15}] [expr {$pullup + 0.15}] [expr {$row - 0.82}]
    box_paint m2 [expr {$switch - 0.15}] [expr {$sink - 1.275}] [expr {$switch + 0.15}] [expr {$rail + 0.15}]
    box_paint m2 [expr {$switch - 0.15}] [expr {$rail - 0.15}] [expr {$pullup + 0.15}] [expr {$rail + 0.15}]

    # terminals
    dict set terminals VIN   [list [terminal [expr {$x9 + 5.8}] $well] [terminal [expr {$pullup - 0.22}] $well]]
    dict set terminals VSS   [list [terminal [expr {$strip(0) + 1.2}] $ground] [terminal [expr {$strip(10) - 0.2}] $ground]]
    dict set terminals N1    [list [terminal [expr {$x9 - $pitch9 / 2.0}] [expr {$gate9 + 2.775}]]]
    dict set terminals GATE  [list [terminal $column [expr {$row + 1.6}] 0] [terminal [expr {$strip(10) + 0.6}] $sink 0]]
    dict set terminals NBIAS [list [terminal [expr {$strip(0) - 0.3}] [expr {$sink - 2.275}]]]
    dict set terminals PBIAS [list [terminal $strip(12) $sink 0]]
    dict set terminals END   [list [terminal $switch $rail 0]]
    dict set terminals bbox  [list $x0 $y0 [um $right] [um [expr {$y0 + 15.2}]]]
    return $terminals
}

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

# x and y of a block's terminal
proc at {terminals net {index 0}} {
    return [lrange [lindex [dict get $terminals $net] $index] 1 2]
}

file delete -force build/mag
file mkdir build/mag
cd build/mag
load ea_core -force

# bias to the right of stage 1, PBIAS units in line with the tail
set stage1 [draw_stage1 0 0]
set bias   [draw_bias [lindex [dict get $stage1 bbox] 2] 21.2]
join3 [lindex [dict get $stage1 PBIAS] 0] [lindex [dict get $bias PBIAS] 0]
join3 [lindex [dict get $stage1 VIN] 0]   [lindex [dict get $bias VIN] 0]

# stage 2 under the bias block; the fast path goes to its right
set stage2 [draw_stage2 48.5 1.0]

# MIM blocks side by side above the device rows
set compensation [draw_compensation 0 40]
set damping      [draw_damping 130 40]

# ---------------------------------------------------------------------------
# Channel between the device rows and the MIM blocks
# ---------------------------------------------------------------------------

# Metal 4 tracks, y0 y1 x0 x1. The control inputs leave the left edge on
# their tracks. VIN runs on above the fast path's region to Cd, 0.5 um under
# the MIM buses because their plate columns make them wide metal 4 (met4.5b).
# ENBD and VOUT end just past their last drop, so no track is left open.
set enbd_end [expr {[lindex [at $bias ENBD] 0] + 0.5}]
set vout_end [expr {[lindex [at $stage2 GATE 1] 0] - 2.68}]
set tracks [dict create \
    VIN   {37.8 39.8 0   135.5} \
    END   {36.7 37.1 0    70.3} \
    ENBD  {35.9 36.3 0   $enbd_end} \
    ENF   {35.1 35.5 0    61.7} \
    IBIAS {34.3 34.7 0    59.9} \
    VOUT  {33.5 34.0 5.5 $vout_end} \
    VSS   {31.2 33.2 0    76.0}]
dict for {net track} $tracks {
    lassign [subst $track] y0 y1 x0 x1
    box_paint m4 $x0 $y0 $x1 $y1
    set mid($net) [expr {($y0 + $y1) / 2.0}]
}

# Metal 3 from a via 2 at (x, y) to a via 3 on the net's track
proc drop {net x y {pad 1}} {
    global mid
    if {$pad} {
        via 2 [um $x] [um $y]
    }
    via 3 [um $x] [um $mid($net)]
    box_paint m3 [expr {$x - 0.15}] [expr {min($y, $mid($net))}] [expr {$x + 0.15}] [expr {max($y, $mid($net))}]
}

# ---------------------------------------------------------------------------
# Compensation column
# ---------------------------------------------------------------------------

# The column left of Cc is 2.3 um wide up to Rc's plate stack, so ENBD, VIN
# and END come down at a 0.66 um pitch and VSS stays on metal 2 below them.
lassign [at $compensation ENBD] x y
drop ENBD 0.5 $y
lassign [at $compensation VIN] x y
drop VIN 1.16 $y
box_paint m2 0.9 [expr {$y - 0.19}] 1.3 [expr {$y + 0.19}]
lassign [at $compensation END] x y
drop END 1.82 $y
box_paint m2 0.2 [expr {$mid(VSS) - 0.3}] 1.0 40.5
stack 0.6 $mid(VSS)

# VOUT from Cc's bottom-plate strip to its track
lassign [at $compensation VOUT] x y
box_paint m3 [expr {$x - 0.75}] $mid(VOUT) [expr {$x + 0.75}] 42.6
via_box 3 [expr {$x - 0.65}] [expr {$mid(VOUT) - 0.2}] [expr {$x + 0.65}] [expr {$mid(VOUT) + 0.2}]

# ---------------------------------------------------------------------------
# N1, FB and VREF
# ---------------------------------------------------------------------------

# N1 comes straight down the column and crosses the channel at right angles,
# then runs on metal 4 under stage 1's pair to M9's gate.
set n1 12.975
lassign [at $compensation N1] x y
via 2 $x $y
box_paint m3 [expr {$x - 0.15}] $n1 [expr {$x + 0.15}] $y
via 3 $x $n1
lassign [at $stage2 N1] x2 y2
box_paint m4 $x [expr {$n1 - 0.17}] $x2 [expr {$n1 + 0.17}]
stack $x2 $y2
lassign [at $stage1 N1] x y
via 2 25.0 $y
box_paint m3 24.85 $y 25.15 $n1
via 3 25.0 $n1

lassign [at $stage1 FB] x y
via 2 $x $y
box_paint m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y

lassign [at $stage1 VREF] x y
stack $x $y
box_paint m4 0 [expr {$y - 0.2}] $x [expr {$y + 0.2}]

# ---------------------------------------------------------------------------
# Bias nets
# ---------------------------------------------------------------------------

# NCAS on metal 4 so that the bias block's own terminals can rise on metal 3
lassign [at $stage1 NCAS] x y
lassign [at $bias NCAS] x2 y2
via 2 $x $y
box_paint m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y2
via 3 $x $y2
box_paint m4 $x [expr {$y2 - 0.17}] $x2 [expr {$y2 + 0.17}]
stack $x2 $y2

# PBIAS from its join on metal 4 to the PBIAS sink at the end of stage 2's
# sink row, and down on metal 3
lassign [at $bias PBIAS] x y
lassign [at $stage2 PBIAS] x2 y2
via 3 [expr {$x - 2.8}] $y
box_paint m4 [expr {$x - 2.8}] [expr {$y - 0.17}] [expr {$x2 + 0.17}] [expr {$y + 0.17}]
via 2 $x2 $y2
via 3 $x2 $y
box_paint m3 [expr {$x2 - 0.15}] $y2 [expr {$x2 + 0.15}] $y

# NBIAS down the left of stage 2 and along its bottom
lassign [at $bias NBIAS] x y
lassign [at $stage2 NBIAS] x2 y2
via 2 $x $y
via 2 $x2 $y2
box_paint m3 [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] $y
box_paint m3 [expr {$x - 0.15}] [expr {$y2 - 0.15}] $x2 [expr {$y2 + 0.15}]

# control inputs up to their tracks; IBIAS steps left of END
lassign [at $bias END] x y
drop END $x $y
lassign [at $stage2 END] x y
drop END $x $y
lassign [at $bias ENF] x y
drop ENF $x $y
lassign [at $bias ENBD] x y
drop ENBD $x $y
lassign [at $bias IBIAS] x y
via 2 $x $y
box_paint m3 [expr {$x - 1.11}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
drop IBIAS [expr {$x - 0.96}] $y 0

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

# VSS: a 2 um riser from the port onto a 2 um strap on metal 4 under stage
# 2, a 2 um riser at the bias block's tap up to the channel, and a metal 2
# link above the fast path's region to Rd's ring
set low {5.35 7.35}
lassign $low y0 y1
box_paint m4 44.5 $y0 [expr {[lindex [at $stage2 VSS 1] 0] + 0.5}] $y1
box_paint m3 45.7 0 47.7 $y1
via_box 3 45.8 [expr {$y0 + 0.15}] 47.6 [expr {$y1 - 0.15}]
lassign [at $stage1 VSS 1] x y
stack $x $y

# the far end of stage 1's mirror return up to the VSS track on metal 3
lassign [at $stage1 VSS 0] x y
via 2 $x $y
box_paint m3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$mid(VSS) + 0.6}]
via_box 3 [expr {$x - 0.4}] [expr {$mid(VSS) - 0.6}] [expr {$x + 0.4}] [expr {$mid(VSS) + 0.6}]

lassign [at $stage2 VSS 0] x y
stack $x $y
lassign [at $stage2 VSS 1] x y
stack $x $y
lassign [at $bias VSS] x y
set link {38.3 38.9}
box_paint m3 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] [lindex $link 1]
via_box 3 [expr {$x - 0.9}] [expr {$y0 + 0.15}] [expr {$x + 0.9}] [expr {$y1 - 0.15}]
via_box 3 [expr {$x - 0.9}] [expr {$mid(VSS) - 0.85}] [expr {$x + 0.9}] [expr {$mid(VSS) + 0.85}]
via 2 $x $y
via 2 $x [expr {([lindex $link 0] + [lindex $link 1]) / 2.0}]
lassign [at $damping VSS] x2 y2
box_paint m2 [expr {$x - 0.4}] [lindex $link 0] [expr {$x2 + 0.4}] [lindex $link 1]
box_paint m2 [expr {$x2 - 0.4}] [lindex $link 0] [expr {$x2 + 0.4}] 40.5

# VIN: a 2 um riser from the port through stage 2's well to the track, a
# 2 um riser from the stage 1 and bias join, and Cd's bottom-plate strip
# down onto the track
lassign [at $bias VIN] x y
box_paint m3 48.5 [expr {$y - 0.15}] 50.5 $mid(VIN)
via_box 3 48.6 [expr {$mid(VIN) - 0.85}] 50.4 [expr {$mid(VIN) + 0.85}]
lassign [at $stage2 VIN 1] x y
via 2 $x $y
box_paint m3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $mid(VIN)
via_box 3 [expr {$x - 0.9}] [expr {$mid(VIN) - 0.85}] [expr {$x + 0.9}] [expr {$mid(VIN) + 0.85}]
lassign [at $damping VIN] x y
box_paint m3 [expr {$x - 0.75}] [expr {$mid(VIN) - 0.85}] [expr {$x + 0.75}] 42.6
via_box 3 [expr {$x - 0.65}] [expr {$mid(VIN) - 0.85}] [expr {$x + 0.65}] [expr {$mid(VIN) + 0.85}]

# ---------------------------------------------------------------------------
# GATE
# ---------------------------------------------------------------------------

# Up from the mirror on metal 3 and under the VIN strap to Rd's upper head,
# clear of Rd's plate stack. The port sits on the sink's end of stage 2, so
# no gate wire runs along the channel.
set over $mid(VIN)
lassign [at $stage2 GATE 0] x y
via 2 $x $y
box_paint m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$over + 0.15}]
lassign [at $damping GATE] x2 y2
set column [expr {$x2 - 1.2}]
box_paint m3 [expr {$x - 0.15}] [expr {$over - 0.15}] [expr {$column + 0.15}] [expr {$over + 0.15}]
box_paint m3 [expr {$column - 0.15}] [expr {$over - 0.15}] [expr {$column + 0.15}] [expr {$y2 + 0.15}]
box_paint m3 [expr {$column - 0.15}] [expr {$y2 - 0.15}] $x2 [expr {$y2 + 0.15}]
via 2 $x2 $y2

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# VOUT down from its track and GATE down from the sink's end of stage 2
lassign [at $stage2 GATE 1] x y
set vout [expr {$x - 3.18}]
box_paint m3 [expr {$vout - 0.5}] 0 [expr {$vout + 0.5}] [expr {$mid(VOUT) + 0.25}]
via_box 3 [expr {$vout - 0.4}] [expr {$mid(VOUT) - 0.2}] [expr {$vout + 0.4}] [expr {$mid(VOUT) + 0.2}]
via 2 $x $y
box_paint m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y

# The pass device's and the divider's nets leave the bottom edge, below
# stage 1 and stage 2; the control inputs leave the left edge.
set pins(GATE) [list m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6]
set pins(VOUT) [list m3 [expr {$vout - 0.5}] 0 [expr {$vout + 0.5}] 0.6]
lassign [at $stage2 VIN 1] x y
set pins(VIN)  [list m3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 0.6]
set pins(VSS)  {m3 45.7 0 47.7 0.6}
lassign [at $stage1 FB] x y
set pins(FB)   [list m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6]
box_paint m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
lassign [at $stage1 VREF] x y
set pins(VREF) [list m4 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]]
foreach net {IBIAS ENF END ENBD} {
    lassign [subst [dict get $tracks $net]] y0 y1
    set pins($net) [list m4 0 $y0 0.6 $y1]
}
foreach net {VIN VSS VREF FB IBIAS VOUT GATE ENF END ENBD} {
    pin $net {*}$pins($net)
}

select top cell
writeall force
gds write ../ea_core.gds
quit -noprompt
