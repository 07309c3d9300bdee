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
# Top cell
# ---------------------------------------------------------------------------

file delete -force build/mag
file mkdir build/mag
cd build/mag
load ea_core -force

place sky130_fd_pr__pfet_01v8_lvt xin1 0 0 w 15 l 4 nf 4 guard 1

select top cell
writeall force
gds write ../ea_core.gds
quit -noprompt
