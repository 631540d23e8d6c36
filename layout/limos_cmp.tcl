# limos_cmp: the comparator drawn alone. The devices, their sizes and their nets are read from the
# schematic's netlist (build/xschem/limos_cmp.spice); this script says only where each finger goes.
#
# FLOOR PLAN: sections stacked bottom to top, each on one body net: n (p-substrate, body VSS), p (an
# NWell on its body net, with an n+ ring) or w (p-substrate, each PMOS PCell in an NWell of its own). A substrate ring on VSS runs round the block and across it
# between sections. A section is a list of rows, a row a list of PCells placed left to right about x = 0;
# a PCell holds fingers of one size side by side, each named by its device, or D for a dummy (D/NAME: a
# dummy the size of NAME's fingers, alone on the section's body). Neighbouring fingers share a stripe, so
# they must share a net there (series devices of the schematic share their inner node); a dummy's stripes
# and gate take the net beside it, a source wherever the plan allows (shorted, off). {^ ...} turns a PCell
# over (gate pads on top).
#
# METAL USE: M1 devices, rings and strips; M2 risers, each gate's from its pad, each stripe's up or down to
# the channel nearer the rest of its net, the VSS spine over the ring's left side and the VDDA spine right
# of the ring; M3 tracks in the channels between rows, one a net in each part of a channel; M4 a column a
# net near its risers, joining its tracks (a port's on to the block's edge, labelled there).
drc off
snap internal
crashbackups stop

source [file join [file dirname [file normalize [info script]]] magic_helpers.tcl]
set ROOT [file dirname [file dirname [file normalize [info script]]]]
set NETLIST [file join $ROOT build xschem limos_cmp.spice]
set TOP limos_cmp
set PORTS {VDDA VSS INP INN VBP VBPC OUT}

# ---------------------------------------------------------------- PLAN
# The NMOS pair (M11 INP side, M12 INN side) and the PMOS mirror (M13 diode, M14) common-centroid
# (A B B A), their dummies in PCells of their own on the section's body, so that no dummy loads a signal
# node. The followers (M5 on INP, M6 on INN) sit each in its own well on its source, so they cannot be
# interdigitated: side by side in the top row, alike, a dummy at each end, so that INP's column leaves
# through the top edge past nothing that moves. NMOS units (4u/2u) in line: M10 M10 M9
# M10 M10 (tail about its diode), the sink M16 at the end. PMOS units (6u/10u) in line, the INP and INN
# followers' (M1, M3) about VBN's and the output pull-up's enable (M7, M17), the cascodes (M2, M4 about
# M8) likewise; the output inverter's pull-up M18 beside M15, away from inpf. Rows bottom to top; stage1's devices (M12, M14, M15) in the two rows that face each other
# across the wells' edge, stage 2's (M15, M16, M19) at the right of theirs: each fF on stage1 costs about
# 4 ns of delay at the fast slope.
set SECTIONS {
    {n VSS {
        {{M21} {M22} {M23} {M25} {M26}}
        {{D M10 M10 M9} {M10 M10 M16} {D/M16}}
        {{D/M11} {M11 M12 M12 M11} {D/M11} {M19}}
    }}
    {p VDDA {
        {{D/M13} {M13 M14 M14 M13} {D M15} {M18} {M20} {M24}}
        {{D/M2} {M2} {M8} {M4} {D/M4}}
        {{D M1} {M7 M17} {M3 D}}
    }}
    {w VSS {
        {{@INNF D M6 M6 D} {@INPF D M5 M5 D}}
    }}
}
set LMAX 10.0        ;# longest finger: the kit's KLayout PCells' maxL for sg13_hv devices; a longer
                     ;# device must be series devices in the schematic (drawn as series fingers in one
                     ;# PCell), since signoff's LVS merges no MOS in series
set WMAX 10.0        ;# widest finger, the same PCells' maxW
set GAP 1.0          ;# Activ gap between PCells of a row
set TP 0.7           ;# M3 track pitch in a channel
set CP 0.8           ;# M4 column pitch
set EDGE 0.5         ;# channel margin above and below a row's extent
# INP is the sensor's output (near 1 MOhm): every fF from a node that moves before the crossing shifts it
# (1.3 fF from stage1 moved it 0.47 mV). Its tracks lie outermost in their channel with a supply track
# beside them, its column at least QUIET from any other, and its port column runs up to the top edge,
# away from stage 1 and 2 below it.
# inpf (INP's follower output) and the shared bias lines VBP and VBPC are quiet too: 1.0 fF from OUT to inpf
# and 0.4 fF from OUT to VBPC carried OUT's 3.3 V edge into VSENSE (12 mV) and the core's ramp mirror
# (VRAMP 0.54 mV at the decision: ramp_inl 0.97 LSB at slow)
set QUIET_NETS {INP inpf VBPC VBP}
set QUIET 3.0
set UP_PORTS {INP}

# ---------------------------------------------------------------- SCHEMATIC
proc fail {message} {
    puts "LIMOS_CMP_ERROR $message"
    quit -noprompt
}
proc um {value} {
    # SPICE number with an optional u or n suffix, in um
    if {[regexp {^([-0-9.eE+]+)u$} $value -> v]} { return $v }
    if {[regexp {^([-0-9.eE+]+)n$} $value -> v]} { return [expr {$v / 1000.0}] }
    if {[string is double -strict $value]} { return [expr {$value * 1e6}] }
    fail "cannot read the size $value"
}
if {![file readable $NETLIST]} { fail "$NETLIST is missing: make netlists first" }
set fh [open $NETLIST]
set text [read $fh]
close $fh
foreach line [split [string map [list "\n+" " "] $text] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match {XM*} [lindex $words 0]]} continue
    lassign $words name d g s b model
    set name [string range $name 1 end]
    set p [dict create m 1 ng 1]
    foreach word [lrange $words 6 end] {
        if {[regexp {^(\w+)=(.+)$} $word -> k v]} { dict set p $k $v }
    }
    if {[dict get $p m] != 1} { fail "$name has m=[dict get $p m]: draw each copy as its own device" }
    switch -- $model {
        sg13_hv_nmos { set kind n }
        sg13_hv_pmos { set kind p }
        default { fail "$name is a $model, which this script does not draw" }
    }
    set DEVS($name) [list $kind $d $g $s $b [um [dict get $p w]] [um [dict get $p l]]]
}
if {![array size DEVS]} { fail "$NETLIST holds no transistor" }

# A PCell written {^ ...} is turned over (gate pads on top, its gates rising); one written {@NET ...}, in a
# w section, sits in an NWell of its own on NET, with an n+ ring
proc FLIPPED {cell} { return [expr {"^" in $cell}] }
proc WELLOF {cell} {
    foreach f $cell { if {[string index $f 0] eq "@"} { return [string range $f 1 end] } }
    return ""
}
proc FINGERS {cell} { return [lmap f $cell {expr {$f eq "^" || [string index $f 0] eq "@" ? [continue] : $f}}] }
# a PCell's device kind, from its first device
proc CELLKIND {cell} {
    foreach f [FINGERS $cell] {
        if {$f eq "D"} continue
        if {[string match D/* $f]} { set f [string range $f 2 end] }
        return [lindex $::DEVS($f) 0]
    }
}
set WELLM 1.9        ;# a PCell's own NWell: 1.9 beyond its Activ, its n+ ring centred 1.15 beyond the
                     ;# Activ at the sides and 1.29 above and below (clear of the gate vias)
set WELLGAP 2.0      ;# between two such wells

# every device placed, and its fingers of one size
foreach section $SECTIONS {
    lassign $section kind body rows
    foreach row $rows {
        foreach cell $row {
            set well [WELLOF $cell]
            if {$well ne "" && $kind ne "w"} { fail "PCell {$cell}: a well of its own only in a w section" }
            foreach f [FINGERS $cell] {
                if {$f eq "D"} continue
                if {[string match D/* $f]} { set f [string range $f 2 end]; set dummy 1 } else { set dummy 0 }
                if {![info exists DEVS($f)]} { fail "the plan places $f, which the schematic does not have" }
                set fk [lindex $DEVS($f) 0]
                set fb [lindex $DEVS($f) 4]
                if {$kind eq "w"} {
                    # a PMOS in its PCell's own well, an NMOS on the substrate
                    if {$fk eq "p" && $fb ne $well} { fail "$f has its body on $fb, its PCell's well on '$well'" }
                    if {$fk eq "n" && ($fb ne $body || $well ne "")} { fail "$f: an NMOS in a w section sits on $body, in no well" }
                } else {
                    if {$fk ne $kind} { fail "$f is not a $kind device but sits in a $kind section" }
                    if {$fb ne $body} { fail "$f has its body on $fb, its section on $body" }
                }
                if {!$dummy} { incr COUNT($f) }
            }
        }
    }
}
foreach name [array names DEVS] {
    if {![info exists COUNT($name)]} { fail "the schematic's $name is not placed" }
    lassign $DEVS($name) kind d g s b w l
    if {$l > $LMAX} { fail "$name is $l um long, more than one finger of $LMAX um: split it into series devices in the schematic" }
    set fw [expr {double($w) / $COUNT($name)}]
    if {abs($fw * 100 - round($fw * 100)) > 1e-6 || $fw < 0.3} { fail "$name: a finger of $fw um is under 0.3 um or off the 10 nm grid" }
    if {$fw > $WMAX} { fail "$name: a finger of $fw um is wider than $WMAX um: give it more fingers in the plan" }
    set FW($name) $fw
}

# ---------------------------------------------------------------- HELPERS
# Size of a PCell {w l nf}, all its fingers alike; a dummy D/NAME is the size of NAME's fingers
proc FSIZE {f} {
    if {[string match D/* $f]} { set f [string range $f 2 end] }
    return [list $::FW($f) [lindex $::DEVS($f) 6]]
}
proc CELLSIZE {cell} {
    set cell [FINGERS $cell]
    set sizes {}
    foreach f $cell { if {$f ne "D"} { lappend sizes [FSIZE $f] } }
    if {![llength $sizes]} { fail "PCell {$cell} holds only dummies of no size: write one as D/NAME" }
    if {[llength [lsort -unique $sizes]] > 1} { fail "PCell {$cell} mixes finger sizes [lsort -unique $sizes]" }
    lassign [lindex $sizes 0] w l
    return [list $w $l [llength $cell]]
}
proc ISDUMMY {f} { return [expr {$f eq "D" || [string match D/* $f]}] }
# Nets of a PCell's stripes (nf + 1) and gates (nf). Neighbouring fingers share a stripe, which must be a
# terminal of both: each device's finger is turned to make it so (ORIENT searches the turns, a dummy's
# side taking a source first, else drain left: d s d s ...). A dummy takes the net of the stripe beside
# it on both stripes and its gate (shorted, so LVS drops it; off, VGS = 0); a PCell of dummies alone,
# written D/NAME for NAME's finger size, sits on the section's body.
proc ORIENT {cell i st} {
    set nf [llength $cell]
    if {$i == $nf} { return $st }
    set f [lindex $cell $i]
    set left [lindex $st $i]
    if {[ISDUMMY $f]} {
        # a dummy passes its left net on (or leaves both open until a device fills them)
        if {$left ne ""} { lset st [expr {$i + 1}] $left }
        set found [ORIENT $cell [expr {$i + 1}] $st]
        if {$found eq "" } { return "" }
        # an open left side takes what the right side became
        if {$left eq ""} {
            set right [lindex $found [expr {$i + 1}]]
            for {set j $i} {$j >= 0 && [lindex $found $j] eq ""} {incr j -1} { lset found $j $right }
        }
        return $found
    }
    lassign $::DEVS($f) kind d g s
    set prev [expr {$i > 0 ? [lindex $cell [expr {$i - 1}]] : ""}]
    set next [lindex $cell [expr {$i + 1}]]
    if {$prev ne "" && [ISDUMMY $prev]} {
        set tries [list [list $s $d] [list $d $s]]
    } elseif {$next ne "" && [ISDUMMY $next]} {
        set tries [list [list $d $s] [list $s $d]]
    } else {
        set tries [list [list $d $s] [list $s $d]]
    }
    foreach o $tries {
        lassign $o a b
        if {$left ne "" && $left ne $a} continue
        set try $st
        lset try $i $a
        lset try [expr {$i + 1}] $b
        set found [ORIENT $cell [expr {$i + 1}] $try]
        if {$found ne ""} { return $found }
    }
    return ""
}
proc CELLNETS {cell body} {
    set cell [FINGERS $cell]
    set nf [llength $cell]
    set st [ORIENT $cell 0 [lrepeat [expr {$nf + 1}] {}]]
    if {$st eq ""} { fail "PCell {$cell}: no turn of its fingers lets every pair of neighbours share a net" }
    if {"" in $st} {
        # dummies alone
        set st [lrepeat [expr {$nf + 1}] $body]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set f [lindex $cell $i]
        lappend gates [expr {[ISDUMMY $f] ? [lindex $st $i] : [lindex $::DEVS($f) 2]}]
    }
    return [list $st $gates]
}
proc ACTIVW {l nf} { return [expr {$nf * ($l + 0.38) + 0.3}] }

# ---------------------------------------------------------------- ROWS: sizes and places
# every row's PCells and its height: the tallest finger, the stripe vias above, the gate vias below
set ROWLIST {}
set H 0.0            ;# half width of the widest row
foreach section $SECTIONS {
    lassign $section kind body rows
    foreach row $rows {
        set width [expr {-$GAP}]
        set wmax 0.0
        # room below and above the Activ: 0.74 on a gate side (pad and via), 0.4 on a stripe side (poly)
        set below 0.4
        set above 0.4
        foreach cell $row {
            lassign [CELLSIZE $cell] w l nf
            set width [expr {$width + [ACTIVW $l $nf] + $GAP}]
            set wmax [expr {max($wmax, $w)}]
            if {[FLIPPED $cell]} { set above 0.74 } else { set below 0.74 }
            if {[WELLOF $cell] ne ""} {
                set width [expr {$width + 2 * $WELLM + $WELLGAP - $GAP}]
                set below [expr {max($below, 2.1)}]
                set above [expr {max($above, 2.1)}]
            }
        }
        set H [expr {max($H, $width / 2.0 + 0.7)}]
        lappend ROWLIST [list $kind $body $row $width $wmax $below $above]
    }
}
# Rings: n+ ring of a well 1.2 beyond the rows, its NWell 0.5 beyond the ring, the substrate ring 1.25 beyond
set XN [expr {$H + 1.2}]
set XW [expr {$XN + 0.75}]
set XP [expr {$XW + 1.25}]

# PLACES: PLACE(r) lists row r's PCells {name kind x w l nf stripe-nets gate-nets turned}
set ROWY {}
set r 0
foreach rowdef $ROWLIST {
    lassign $rowdef kind body row width wmax
    set x [expr {-$width / 2.0}]
    set k 0
    foreach cell $row {
        lassign [CELLSIZE $cell] w l nf
        set aw [ACTIVW $l $nf]
        set well [WELLOF $cell]
        set wm [expr {$well ne "" ? $WELLM : 0.0}]
        set xc [expr {$x + $wm + $aw / 2.0}]
        lassign [CELLNETS $cell [expr {$well ne "" ? $well : $body}]] stripes gates
        lappend PLACE($r) [list R${r}C$k [CELLKIND $cell] $xc $w $l $nf $stripes $gates [FLIPPED $cell] $well]
        set x [expr {$x + $aw + 2 * $wm + ($well ne "" ? $WELLGAP : $GAP)}]
        incr k
    }
    incr r
}
set NROWS $r

# STRIPE DIRECTIONS: a stripe rises (+1) to the channel above its row or drops (-1) to the one below: to
# a channel where its net's gates land, else towards the rows that hold the rest of its net (rising where
# they lie both ways). It drops only where it can pass the gate vias (l >= 0.7) and has room for its
# via inside the Activ (w >= 0.8); a turned PCell the other way round.
for {set r 0} {$r < $NROWS} {incr r} {
    foreach p $PLACE($r) {
        lassign $p nm kind xc w l nf stripes gates flip
        foreach g $gates { set GCH($g,[expr {$flip ? $r + 1 : $r}]) 1 }
        foreach n [concat $stripes $gates] { set INROW($n,$r) 1 }
    }
}
for {set r 0} {$r < $NROWS} {incr r} {
    set placed {}
    foreach p $PLACE($r) {
        lassign $p nm kind xc w l nf stripes gates flip well
        set dirs {}
        set home [expr {$flip ? -1 : 1}]
        set free [expr {$l >= 0.7 && $w >= 0.8}]
        foreach n $stripes {
            set below 0
            set above 0
            for {set q 0} {$q < $NROWS} {incr q} {
                if {$q < $r && [info exists INROW($n,$q)]} { set below 1 }
                if {$q > $r && [info exists INROW($n,$q)]} { set above 1 }
            }
            if {[info exists GCH($n,[expr {$r + 1}])]} {
                set dir 1
            } elseif {[info exists GCH($n,$r)]} {
                set dir -1
            } elseif {$below && !$above} {
                set dir -1
            } else {
                set dir 1
            }
            if {!$free} { set dir $home }
            lappend dirs $dir
        }
        lappend placed [concat $p [list $dirs]]
    }
    set PLACE($r) $placed
}

# ---------------------------------------------------------------- VERTICAL STACK
# channel c lies below row c (c = 0..NROWS): its low part takes what rises from row c-1 (side s), then a
# tie strip or the ring band, then its high part what drops from row c (side g)
proc NETSOF {r side} {
    set nets {}
    if {$r < 0 || $r >= $::NROWS} { return {} }
    # side s: what rises from the row's top; g: what drops from its bottom
    foreach p $::PLACE($r) {
        lassign $p nm kind xc w l nf stripes gates flip well dirs
        foreach n $stripes dir $dirs { if {($dir > 0) == ($side eq "s")} { lappend nets $n } }
        if {($side eq "s") == $flip} { lappend nets {*}$gates }
    }
    return [lsort -unique $nets]
}
# Order of a channel part's tracks: a quiet net outermost (the bottom of a low part, the top of a high
# part), a supply next to it
proc TRACKORDER {nets side} {
    set quiet {}
    set supply {}
    set rest {}
    foreach net $nets {
        if {$net in $::QUIET_NETS} { lappend quiet $net } elseif {$net in {VDDA VSS}} { lappend supply $net } else { lappend rest $net }
    }
    if {![llength $quiet]} { return $nets }
    set order [concat $quiet $supply $rest]
    return [expr {$side eq "low" ? $order : [lreverse $order]}]
}
proc SECTION {r} { if {$r < 0 || $r >= $::NROWS} { return {} } ; return [lrange [lindex $::ROWLIST $r] 0 1] }

set y 0.0
# bottom edge of the block: the substrate ring
for {set c 0} {$c <= $NROWS} {incr c} {
    set below [SECTION [expr {$c - 1}]]
    set above [SECTION $c]
    # stripe tracks of the row below
    set snets [TRACKORDER [NETSOF [expr {$c - 1}] s] low]
    set y [expr {$y + $EDGE}]
    foreach net $snets {
        set y [expr {$y + $TP / 2.0}]
        lappend TRACKS($c,s) [list $net $y]
        set y [expr {$y + $TP / 2.0}]
    }
    # a tie strip across the block between two rows of one section: every device within 20 um of a tie
    # (LU.a, LU.b)
    if {$below eq $above} {
        set y [expr {$y + 0.55}]
        set BAND($c) [list [list tie $y [lindex $above 0] [lindex $above 1]]]
        set y [expr {$y + 0.55}]
    }
    # ring band where the section changes (and at both ends)
    if {$below ne $above} {
        set band {}
        if {[lindex $below 0] eq "p"} {
            set y [expr {$y + 0.6}]
            lappend band [list nring_top $y [lindex $below 1]]
            set y [expr {$y + 0.75}]
            lappend band [list nwell_top $y]
            set y [expr {$y + 1.0}]
        }
        set y [expr {$y + 0.55}]
        lappend band [list pstrip $y]
        set y [expr {$y + 0.55}]
        if {[lindex $above 0] eq "p"} {
            set y [expr {$y + 1.0}]
            lappend band [list nwell_bot $y]
            set y [expr {$y + 0.75}]
            lappend band [list nring_bot $y [lindex $above 1]]
            set y [expr {$y + 0.6}]
        }
        set BAND($c) $band
    }
    # gate tracks of the row above
    set gnets [TRACKORDER [NETSOF $c g] high]
    foreach net $gnets {
        set y [expr {$y + $TP / 2.0}]
        lappend TRACKS($c,g) [list $net $y]
        set y [expr {$y + $TP / 2.0}]
    }
    set y [expr {$y + $EDGE}]
    if {$c == $NROWS} break
    # the row: gate vias 0.74 below its tallest finger's Activ, poly 0.37 above, stripe vias to 0.25 above
    lassign [lrange [lindex $ROWLIST $c] 4 6] wmax below above
    set yr [expr {$y + $wmax / 2.0 + $below}]
    lappend ROWY $yr
    set y [expr {$yr + $wmax / 2.0 + $above}]
}
set YTOP $y

# ---------------------------------------------------------------- DRAW
load $TOP -silent
box values 0 0 0 0

# DEVICES AND THEIR RISERS: RISER(c,s|g,net) lists x of the M2 risers that land on that track
for {set r 0} {$r < $NROWS} {incr r} {
    set yr [lindex $ROWY $r]
    foreach p $PLACE($r) {
        lassign $p nm kind xc w l nf stripes gates flip well dirs
        # gate contacts on one side only (the bottom, or the top of a turned PCell): the generator's box is
        # then symmetric about the Activ for a PMOS (its NWell), and 0.095 um off for an NMOS (its
        # thick-oxide layer), low for contacts below
        set sg [expr {$flip ? -1 : 1}]   ;# +1: stripes rise, gates drop
        set dy [expr {$kind eq "n" ? -0.095 * $sg : 0.0}]
        DEV $nm [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}] $xc [expr {$yr + $dy}] w $w l $l nf $nf \
            viasrc 0 viadrn 0 viagate 0 topc [expr {$flip ? 1 : 0}] botc [expr {$flip ? 0 : 1}]
        if {$well ne ""} {
            # its own NWell and n+ ring, the ring joined on Metal1 to each outer stripe on the well's net
            set ha [expr {[ACTIVW $l $nf] / 2.0}]
            R nwell [expr {$xc - $ha - $WELLM}] [expr {$yr - $w / 2.0 - 2.04}] [expr {$xc + $ha + $WELLM}] [expr {$yr + $w / 2.0 + 2.04}]
            RINGTIE nsd nsc [expr {$xc - $ha - 1.4}] [expr {$yr - $w / 2.0 - 1.54}] [expr {$xc + $ha + 1.4}] [expr {$yr + $w / 2.0 + 1.54}]
            set joined 0
            foreach k [list 0 $nf] side {-1 1} {
                if {[lindex $stripes $k] ne $well} continue
                R m1 [SDX $xc $l $nf $k] [expr {$yr - 0.15}] [expr {$xc + $side * ($ha + 1.15)}] [expr {$yr + 0.15}]
                set joined 1
            }
            if {!$joined} { fail "the well of PCell $nm on $well has no outer stripe on $well to join its ring" }
        }
        set down [expr {$flip ? $r + 1 : $r}]
        set downside [expr {$flip ? "s" : "g"}]
        # stripes, each to the channel of its direction
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [SDX $xc $l $nf $k]
            set net [lindex $stripes $k]
            set dir [lindex $dirs $k]
            if {$w >= 0.8} {
                set vy [expr {$yr + $dir * ($w / 2.0 - 0.25)}]
            } else {
                # a narrow stripe: its via beyond the Activ, on the side with no gate pad
                set vy [expr {$yr + $dir * ($w / 2.0 + 0.10)}]
                R m1 [expr {$sx - 0.13}] $yr [expr {$sx + 0.13}] $vy
            }
            SQ via1 $sx $vy 0.3
            if {$dir > 0} {
                lappend RISER([expr {$r + 1}],s,$net) [list $sx $vy]
            } else {
                lappend RISER($r,g,$net) [list $sx $vy]
            }
        }
        # gates: the pad drawn out 0.6, a via at its end
        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gates $k]
            set fx [FGX $xc $l $nf $k]
            set hw [expr {max($l / 2.0 - 0.02, 0.15)}]
            set inner [expr {$yr - $sg * ($w / 2.0 + 0.14)}]
            R m1 [expr {$fx - $hw}] $inner [expr {$fx + $hw}] [expr {$inner - $sg * 0.60}]
            set vy [expr {$inner - $sg * 0.45}]
            SQ via1 $fx $vy 0.3
            lappend RISER($down,$downside,$net) [list $fx $vy]
        }
    }
}

# TRACKS: each riser up or down to its net's track; TRACKY(net) every y of that net's tracks
set NETS {}
foreach key [array names TRACKS] {
    lassign [split $key ,] c side
    foreach t $TRACKS($key) {
        lassign $t net yt
        set xs {}
        foreach rz $RISER($c,$side,$net) {
            lassign $rz rx ry
            VW m2 $rx [expr {min($ry, $yt) - 0.15}] [expr {max($ry, $yt) + 0.15}]
            SQ via2 $rx $yt 0.3
            lappend xs $rx
        }
        lappend TRACKX($net) [list $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $xs]
        lappend NETS $net
    }
}
set NETS [lsort -unique $NETS]

# COLUMNS: VSS on the substrate ring's left side (M2), VDDA right of the ring (M2); every other net with
# more than one track, or a port, an M4 column as near the middle of its risers as the columns already
# placed allow (0.8 apart where their spans meet), so that its tracks stay short. A port's column runs on
# to the block's bottom edge, where it is labelled.
set cols {}
foreach net $NETS {
    if {$net in {VSS VDDA}} continue
    if {[llength $TRACKX($net)] > 1 || $net in $PORTS} { lappend cols $net }
}
set placed {}
set cols [concat [lmap n $cols {expr {$n in $QUIET_NETS ? $n : [continue]}}] [lmap n $cols {expr {$n in $QUIET_NETS ? [continue] : $n}}]]
foreach net $cols {
    set ys {}
    set xs {}
    foreach t $TRACKX($net) {
        lappend ys [lindex $t 0]
        lappend xs {*}[lindex $t 3]
    }
    set ylo [expr {$net in $PORTS && $net ni $UP_PORTS ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.15}]
    set yhi [expr {$net in $UP_PORTS ? $YTOP : [tcl::mathfunc::max {*}$ys] + 0.15}]
    set xs [lsort -real $xs]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    for {set k 0} {$k < 2000} {incr k} {
        set x [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.2}]
        set ok 1
        foreach px $placed {
            lassign $px ox olo ohi onet
            set apart [expr {$net in $QUIET_NETS || $onet in $QUIET_NETS ? $QUIET : $CP}]
            if {$ylo < $ohi + 0.5 && $yhi > $olo - 0.5 && abs($x - $ox) < $apart} { set ok 0; break }
        }
        # clear of its own stripe and gate vias, and inside the substrate ring
        foreach rx $xs { if {abs($x - $rx) < 0.5} { set ok 0; break } }
        if {abs($x) > $XP - 1.0} { set ok 0 }
        if {$ok} break
    }
    if {!$ok} { fail "no room for the column of $net" }
    set COLX($net) $x
    set COLSPAN($net) [list $ylo $yhi]
    lappend placed [list $x $ylo $yhi $net]
}
set COLX(VSS) [expr {-$XP}]
set COLX(VDDA) [expr {$XP + 1.2}]

foreach net $NETS {
    foreach t $TRACKX($net) {
        lassign $t yt xa xb
        if {[info exists COLX($net)]} {
            set xa [expr {min($xa, $COLX($net))}]
            set xb [expr {max($xb, $COLX($net))}]
            if {$net in {VSS VDDA}} {
                SQ via2 $COLX($net) $yt 0.3
            } else {
                SQ via3 $COLX($net) $yt 0.3
            }
        }
        # at least 1.8 long, for its label
        HW m3 $yt [expr {$xa - 0.15}] [expr {max($xb + 0.15, $xa + 1.8)}]
        lappend TRACKDRAWN($net) [list $yt $xa [expr {max($xb, $xa + 1.65)}]]
    }
    if {[info exists COLX($net)] && $net ni {VSS VDDA}} {
        set ys {}
        foreach t $TRACKX($net) { lappend ys [lindex $t 0] }
        lassign $COLSPAN($net) ylo yhi
        VW m4 $COLX($net) $ylo $yhi
        if {$net in $PORTS} { L $net m4 $COLX($net) [expr {$net in $UP_PORTS ? $YTOP - 0.3 : 0.3}] }
    }
    # every net named on its first track, clear of its vias
    lassign [lindex $TRACKDRAWN($net) 0] yt xa xb
    set xs [lindex $TRACKX($net) 0 3]
    if {[info exists COLX($net)]} { lappend xs $COLX($net) }
    set xl $xa
    while {$xl < $xb && [llength [lmap rx $xs {expr {abs($rx - $xl) < 0.4 ? 1 : [continue]}}]]} { set xl [expr {$xl + 0.1}] }
    if {$xl >= $xb} { fail "no room on its track for the label of $net" }
    L $net m3 $xl $yt
}

# the routing, for the log
foreach net $NETS {
    set col [expr {[info exists COLSPAN($net)] ? "column x $COLX($net) y [join $COLSPAN($net) ..]" : "no column"}]
    puts "LIMOS_CMP_NET $net: [llength $TRACKDRAWN($net)] tracks [lmap t $TRACKDRAWN($net) {format %.2f:%.2f..%.2f {*}$t}], $col"
}

# ---------------------------------------------------------------- RINGS
# A strip across the block from ring side to ring side at +-x, its contacts clear of the sides' own
proc STRIP {diff cont y x} {
    R $diff [expr {-$x}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    R m1 [expr {-$x}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    HTIE $diff $cont $y [expr {-$x + 0.6}] [expr {$x - 0.6}]
}
# substrate ring on VSS round the block, its strips across it between sections; each p section an NWell
# with an n+ ring, linked at its right side to its body net
RINGTIE psd psc [expr {-$XP - 0.25}] 0.0 [expr {$XP + 0.25}] $YTOP
set nbot {}
foreach c [lsort -integer [array names BAND]] {
    foreach item $BAND($c) {
        lassign $item what yb net
        switch -- $what {
            pstrip {
                if {$c > 0 && $c < $NROWS} { STRIP psd psc $yb $XP }
            }
            tie {
                if {$net ne "p"} {
                    STRIP psd psc $yb $XP
                } else {
                    STRIP nsd nsc $yb $XN
                }
            }
            nring_bot { set nbot [list $yb $net] }
            nwell_bot { set wbot $yb }
            nwell_top {
                R nwell [expr {-$XW}] $wbot $XW $yb
            }
            nring_top {
                lassign $nbot y1 body
                RINGTIE nsd nsc [expr {-$XN - 0.25}] [expr {$y1 - 0.25}] [expr {$XN + 0.25}] [expr {$yb + 0.25}]
                # link from the ring's bottom right corner
                set ly $y1
                if {$body eq "VDDA"} {
                    STK $XN $ly 1 2
                    HW m2 $ly $XN $COLX(VDDA)
                } else {
                    STK $XN $ly 1 3
                    HW m3 $ly $XN $COLX($body)
                    SQ via3 $COLX($body) $ly 0.3
                }
                lappend BODYY($body) $ly
            }
        }
    }
}
# the substrate ring's ends reach the top and bottom; the last section's well closes in the last band
# VSS spine over the ring's left side, via1 every 2 um
VW m2 $COLX(VSS) 0.0 $YTOP 0.5
for {set yv 1.0} {$yv < $YTOP - 0.5} {set yv [expr {$yv + 2.0}]} { SQ via1 $COLX(VSS) $yv 0.3 }
# labels between the spines' vias
proc SPINELABEL {net} {
    set ys {}
    foreach t $::TRACKX($net) { lappend ys [lindex $t 0] }
    set yl 2.0
    while {[llength [lmap v $ys {expr {abs($v - $yl) < 0.45 ? 1 : [continue]}}]]} { set yl [expr {$yl + 2.0}] }
    L $net m2 $::COLX($net) $yl
}
SPINELABEL VSS
# VDDA spine on the right
VW m2 $COLX(VDDA) 0.0 $YTOP 0.5
SPINELABEL VDDA

# ---------------------------------------------------------------- WRITE
select top cell
puts "LIMOS_CMP_BBOX [box values]"
foreach cell [cellname list children $TOP] { load $cell; save $cell }
load $TOP
save $TOP
gds write ${TOP}_magic.gds
puts "LIMOS_CMP_DONE"
quit -noprompt
