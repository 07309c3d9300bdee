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
# Top cell
# ---------------------------------------------------------------------------

file delete -force build/mag
file mkdir build/mag
cd build/mag
load ea_core -force

place sky130_fd_pr__pfet_01v8_lvt xin1 0 0 w 15 l 4 nf 4 guard 1

# MIM blocks side by side above the device rows
set compensation [draw_compensation 0 40]
set damping      [draw_damping 130 40]

select top cell
writeall force
gds write ../ea_core.gds
quit -noprompt
