# Drawing helpers shared by the LIMOS layout scripts (limos_core.tcl, limos_cmp.tcl), sourced after
# the kit's Magic start-up. Units are um; every coordinate snaps to the 5 nm grid.
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc R {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc HW {layer y x1 x2 {w 0.3}} { R $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc VW {layer x y1 y2 {w 0.3}} { R $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc SQ {layer x y s} { R $layer [expr {$x - $s / 2.0}] [expr {$y - $s / 2.0}] [expr {$x + $s / 2.0}] [expr {$y + $s / 2.0}] }

# Via stack from metal a to metal b (1..5) at x y; inner metals get pads above their minimum area
proc STK {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        if {$m > $a} { SQ m$m $x $y 0.42 }
        SQ via$m $x $y 0.3
    }
}

proc L {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# Kit generator: device centred at x y (its painted box, which is symmetric for these devices)
proc DEV {name gen x y args} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    MOVE [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
}
proc MOVE {dx dy} {
    if {$dx > 0} { move e [g $dx]um } elseif {$dx < 0} { move w [g [expr {-$dx}]]um }
    if {$dy > 0} { move n [g $dy]um } elseif {$dy < 0} { move s [g [expr {-$dy}]]um }
}
proc MOS {name gen x y w l nf} {
    DEV $name $gen $x $y w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0
}
# Source/drain stripe k (0..nf) and finger k (0..nf-1) of a device centred at x
proc SDX {x l nf k} { return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}] }
proc FGX {x l nf k} { return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.38)}] }
# Gate pad of finger k, top (1) or bottom (-1), drawn out to 0.6 for a via stack at its far end
proc PAD {x y w l nf k side} {
    set fx [FGX $x $l $nf $k]
    set hw [expr {max($l / 2.0 - 0.02, 0.15)}]
    set inner [expr {$y + $side * ($w / 2.0 + 0.14)}]
    R m1 [expr {$fx - $hw}] $inner [expr {$fx + $hw}] [expr {$inner + $side * 0.60}]
    return [list $fx [expr {$inner + $side * 0.45}]]
}
# Tie strips: diffusion, contacts and metal1 along a line
proc HTIE {diff cont y x1 x2} {
    R $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    R $cont [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    R m1 [expr {$x1 + 0.07}] [expr {$y - 0.15}] [expr {$x2 - 0.07}] [expr {$y + 0.15}]
}
proc VTIE {diff cont x y1 y2} {
    R $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    R $cont [expr {$x - 0.08}] [expr {$y1 + 0.12}] [expr {$x + 0.08}] [expr {$y2 - 0.12}]
    R m1 [expr {$x - 0.15}] [expr {$y1 + 0.07}] [expr {$x + 0.15}] [expr {$y2 - 0.07}]
}
proc RINGTIE {diff cont x1 y1 x2 y2} {
    HTIE $diff $cont [expr {$y1 + 0.25}] $x1 $x2
    HTIE $diff $cont [expr {$y2 - 0.25}] $x1 $x2
    VTIE $diff $cont [expr {$x1 + 0.25}] $y1 $y2
    VTIE $diff $cont [expr {$x2 - 0.25}] $y1 $y2
}
proc PIN {name layer x y1 y2 {w 0.6}} {
    VW $layer $x $y1 $y2 $w
    L $name $layer $x [expr {$y1 + 0.3}]
}
# Kit generator turned by 90 to lie along x, centred at x y
proc TURNED {name gen x y args} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    MOVE [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
}
