# METAL USE (um throughout): M1 devices, M2 local wiring and risers to the bus, M3 rails, bus, pins and
# the ramp units' risers to their cascodes,
# M4 plate taps, M5 bottom plates, TopMetal1 (Magic's metal6) top plates
drc off
snap internal
crashbackups stop

# CAPACITOR ARRAY
set CU 30.0          ;# MIM unit side; the bottom plate (Metal5) is 1.2 larger
set CGAP 1.0         ;# Metal5 plate to plate
set NCOL 13
set NROW 2
# trim group of each unit, row 0 at the bottom; mirrored about the middle column
set GROUPS {
    {BOT BOT BOT T3 T3 T2 BOT T2 T3 T3 BOT BOT BOT}
    {BOT BOT T3 T3 T2 T1 T0 T1 T2 T3 T3 BOT BOT}
}

# BUS UNDER ROW 0 (Metal3 lines, centre y)
set BUS {BOT 24.0 T0 25.4 T1 26.8 T2 28.2 T3 29.6}
set BUSW 0.8

# RAILS AND ROWS
set XL -4.4          ;# left edge of rails and ties
set Y_PTAP 0.8       ;# substrate tie strip centre (VSS)
set Y_VRAMP 22.6     ;# VRAMP Metal3 rail centre

# MIRROR BLOCK: the ten 4.2u/14u halves in one row, two to a PCell sharing their source, in the order
# D U2 U3 U4 U1 U1 U4 U3 U2 D; the cascodes and switches in four columns over the middle of the row
set NW_X1 101.7      ;# mirror NWell, left edge
set HL 14.0          ;# gate length of a half
set HWD 4.2          ;# gate width of a half
set HGAP 1.0         ;# Activ gap between the PCells, whose facing drains belong to different units
set PAIRS {{D U2} {U3 U4} {U1 U1} {U4 U3} {U2 D}}
set Y_UNIT 6.0
# Metal2 track of each unit, joining its two halves: innermost pair lowest, so no drop crosses a track
set TRACK {U1 9.2 U4 9.9 U3 10.6 U2 11.3}
set COLPITCH 7.0
set COLS {1 2 3 4}   ;# unit of each column, left to right; column 1 holds XMS1
set Y_CASC 14.6
set Y_SW 20.0
set HPW [expr {2 * ($HL + 0.38) + 0.3}]           ;# Activ width of a PCell of two halves
set HP [expr {$HPW + $HGAP}]
set XCEN [expr {$NW_X1 + 1.3 + $HPW / 2.0 + 2 * $HP}]
set NW_X2 [expr {2 * $XCEN - $NW_X1}]
proc COLX {j} { return [expr {$::XCEN + ($j - 1.5) * $::COLPITCH - 0.44}] }

# STACK, beside the mirror
set X_M1 [expr {$NW_X2 + 8.97}]
set X_B1 [expr {$X_M1 + 9.4}]
set X_B2 [expr {$X_M1 + 21.0}]
set Y_STK 11.0
set ISO_L 8.6        ;# isolbox outer size, as the schematic's l and w
set ISO_W 15.6

# SINK UNIT beside the stack: XM6 five fingers, XM4 two, XM6 five, 4u/8u each, a dummy at each end
set SF 12
set SL 8.0
set SW 4.0
set Y_SNK 6.0
set SNK_HALF [expr {$SF * ($SL + 0.38) / 2.0 + 0.15}]   ;# Activ half width of the twelve fingers
set X_SR1 [expr {$X_B2 + $ISO_L / 2.0 + 1.5}]           ;# substrate ring, outer left edge
set X_SNK [expr {$X_SR1 + 0.5 + 1.0 + ($SL + 0.68) + 0.6 + $SNK_HALF}]
set X_SR2 [expr {$X_SNK + $SNK_HALF + 0.6 + ($SL + 0.68) + 1.0 + 0.5}]
set XR $X_SR2        ;# right edge of rails and ties

# RESET, TRIM AND PEDESTAL
set Y_NMOS 12.0
set NMOS {
    XM5  5.0  2   1    VRAMP BOT RST_HV
    XMT0 11.0 1   1    T0    BOT FS0_HV
    XMR0 13.2 0.5 1    T0    BOT RST_HV
    XMT1 16.0 1   1    T1    BOT FS1_HV
    XMR1 18.2 0.5 1    T1    BOT RST_HV
    XMT2 21.0 1   1    T2    BOT FS2_HV
    XMR2 23.2 0.5 1    T2    BOT RST_HV
    XMT3 26.0 1   1    T3    BOT FS3_HV
    XMR3 28.2 0.5 1    T3    BOT RST_HV
}
set Y_RST 5.0        ;# RST_HV Metal4 line under the switches
set X_R1 32.0
set Y_R1 12.0
set R1_L 13.9
set R2_L 60.2
set Y_R2 4.0
# PEDESTAL TAPS: their four resistors in one row over XR2, leftwards from its right end (PB1), and each
# tap's switch turned to lie over its own segment; the switch stripes drop onto a Metal2 jog track
set Y_TAP 6.0        ;# resistor row
set Y_TJ 6.9         ;# jog track between the row and the switches
set Y_TSW 8.3        ;# switch centre line
# name, kind, l, and the nets at its right and left ends, right to left
set TAPRES {XR3 rhigh 3.5 PB1 PC1 XR4 rppd 14.6 PC1 PB2 XR5 rhigh 7.1 PB2 PC2 XR6 rppd 29.4 PC2 VSS}
set TGAP 1.0         ;# poly end to poly end between the resistors of the row

# ---------------------------------------------------------------- HELPERS
source [file join [file dirname [file normalize [info script]]] magic_helpers.tcl]

proc BUSY {net} { return [dict get $::BUS $net] }
# Riser from a stripe at x y on Metal2 to a bus line
proc RISE {x y net} {
    set yb [BUSY $net]
    SQ via1 $x $y 0.3
    VW m2 $x [expr {$y - 0.15}] [expr {$yb + 0.15}]
    SQ via2 $x $yb 0.3
}

load limos_core -silent
box values 0 0 0 0

# ---------------------------------------------------------------- CAPACITOR ARRAY
set P [expr {$CU + 1.2 + $CGAP}]
set AW [expr {$NCOL * $P - $CGAP}]
set AH [expr {$NROW * $P - $CGAP}]
for {set r 0} {$r < $NROW} {incr r} {
    for {set c 0} {$c < $NCOL} {incr c} {
        set x0 [expr {$c * $P}]
        set y0 [expr {$r * $P}]
        DEV C${r}_$c cap_cmim [expr {$x0 + ($CU + 1.2) / 2.0}] [expr {$y0 + ($CU + 1.2) / 2.0}] w $CU l $CU
        # BOTTOM PLATE TAP: Via4 to a Metal4 strap, Via3 onto the bus line of its group
        set net [lindex $GROUPS $r $c]
        set yb [BUSY $net]
        if {$r == 0} {
            set xt [expr {$x0 + 4.0}]
            R m4 [expr {$xt - 0.6}] [expr {$yb - 0.6}] [expr {$xt + 0.6}] [expr {$yb + 1.6}]
            SQ via3 $xt $yb 0.3
            SQ via4 $xt [expr {$yb + 1.0}] 0.3
        } else {
            set xt [expr {$x0 + $CU + 1.2 - 4.0}]
            R m4 [expr {$xt - 0.6}] [expr {$yb - 0.6}] [expr {$xt + 0.6}] [expr {$y0 + 2.0}]
            SQ via3 $xt $yb 0.3
            SQ via4 $xt [expr {$y0 + 1.4}] 0.3
        }
    }
}
# TOP PLATES: one TopMetal1 sheet over the array, out to the left for the VRAMP drop
R m6 0.8 0.8 [expr {$AW - 0.8}] [expr {$AH - 0.8}]
R m6 -4.4 17.0 0.8 26.0
R m5 -3.6 19.0 -1.6 25.0
R via5 -3.3 22.8 -1.9 24.7
R m4 -3.2 19.2 -2.0 24.8
SQ via4 -2.6 23.2 0.3
SQ via4 -2.6 24.2 0.3
SQ via3 -2.6 $Y_VRAMP 0.3
R m3 -3.2 [expr {$Y_VRAMP - 0.3}] [expr {[COLX 3] + 1.19 - 0.6}] [expr {$Y_VRAMP + 0.3}]
L VRAMP m3 -2.0 $Y_VRAMP
PIN VRAMP m3 -2.6 0 $Y_VRAMP

# BUS LINES
foreach {net y} $BUS {
    HW m3 $y 0.4 [expr {$AW - 0.4}] $BUSW
    L $net m3 1.0 $y
}

# ---------------------------------------------------------------- TIES AND RAILS
# Substrate tie strip along the bottom, with the VSS Metal2 rail over it
HTIE psd psc $Y_PTAP $XL $XR
HW m2 $Y_PTAP $XL $XR 0.6
for {set x [expr {$XL + 1.0}]} {$x < $XR - 0.5} {set x [expr {$x + 6.0}]} { SQ via1 $x $Y_PTAP 0.3 }
L VSS m2 [expr {$XL + 0.6}] $Y_PTAP
PIN VSS m3 40.0 0 $Y_PTAP
SQ via2 40.0 $Y_PTAP 0.3

# ---------------------------------------------------------------- RESET AND TRIM SWITCHES
foreach {name x w l drain source gate} $NMOS {
    set y $Y_NMOS
    MOS $name sg13_hv_nmos $x $y $w $l 1
    set xd [SDX $x $l 1 0]
    set xs [SDX $x $l 1 1]
    set ytop [expr {$y + $w / 2.0 - 0.25}]
    # DRAIN
    if {$drain eq "VRAMP"} {
        STK $xd $y 1 3
        VW m3 $xd $y [expr {$Y_VRAMP + 0.3}]
    } else {
        RISE $xd $ytop $drain
    }
    # SOURCE
    if {$source eq "VSS"} {
        SQ via1 $xs $y 0.3
        HW m2 $y $xs [expr {$xs + 1.2}]
        VW m2 [expr {$xs + 1.2}] $Y_PTAP $y
    } else {
        RISE $xs [expr {$y - $w / 2.0 + 0.25}] $source
    }
    # GATE FROM THE BOTTOM PAD: FSk straight down on Metal3, RST_HV onto its Metal4 line;
    # the top pad only drawn out to its minimum area
    PAD $x $y $w $l 1 0 1
    lassign [PAD $x $y $w $l 1 0 -1] gx gy
    if {$gate eq "RST_HV"} {
        STK $gx $gy 1 4
        VW m4 $gx $Y_RST $gy
        lappend RSTX $gx
    } else {
        STK $gx $gy 1 3
        PIN $gate m3 $gx 0 $gy
    }
}
HW m4 $Y_RST [lindex $RSTX 0] [lindex $RSTX end]
PIN RST_HV m3 [lindex $RSTX 0] 0 $Y_RST
SQ via3 [lindex $RSTX 0] $Y_RST 0.3

# ---------------------------------------------------------------- PEDESTAL RESISTOR
# XR1 rhigh upright, XR2 rppd turned to lie along the bottom
DEV XR1 rhigh $X_R1 $Y_R1 w 0.5 l $R1_L bar 0 guard 0
set r1top [expr {$Y_R1 + $R1_L / 2.0 + 0.24}]
set r1bot [expr {$Y_R1 - $R1_L / 2.0 - 0.24}]
VW m2 $X_R1 $r1top [expr {[BUSY BOT] + 0.15}]
SQ via2 $X_R1 [BUSY BOT] 0.3
box values [g $X_R1]um [g $Y_R2]um [g $X_R1]um [g $Y_R2]um
magic::gencell sg13g2::rppd XR2 w 0.5 l $R2_L bar 0 guard 0
select cell XR2
rotate 90
lassign [box values] x1 y1 x2 y2
set x2c [expr {$X_R1 + 4.0 + ($R2_L + 0.86) / 2.0}]
MOVE [expr {$x2c - ($x1 + $x2) / 2.0}] [expr {$Y_R2 - ($y1 + $y2) / 2.0}]
select clear
# rotated by 90: the first terminal (top) lies on the left
set r2left [expr {$x2c - $R2_L / 2.0 - 0.24}]
set r2right [expr {$x2c + $R2_L / 2.0 + 0.24}]
VW m2 $X_R1 $Y_R2 $r1bot
HW m2 $Y_R2 $X_R1 $r2left
L PA m2 [expr {$X_R1 + 1.0}] $Y_R2

# ---------------------------------------------------------------- PEDESTAL TAPS
# RESISTORS: XR3 XR4 XR5 XR6 leftwards from PB1, which sits over XR2's right end; each pair of facing
# terminals joined on Metal2 along the row
set xr $r2right
set xprev {}
foreach {name gen l right left} $TAPRES {
    set xc [expr {$xr - $l / 2.0 - 0.24}]
    TURNED $name $gen $xc $Y_TAP w 0.5 l $l bar 0 guard 0
    set rt($name) [list [expr {$xc - $l / 2.0 - 0.24}] [expr {$xc + $l / 2.0 + 0.24}]]
    if {$xprev ne {}} { HW m2 $Y_TAP [lindex $rt($name) 1] $xprev }
    set xprev [lindex $rt($name) 0]
    set xr [expr {$xc - $l / 2.0 - 0.43 - $TGAP - 0.19}]
}
set xpb1 $r2right
set xpb2 [lindex $rt(XR4) 0]
set xvss [lindex $rt(XR6) 0]
# PB1: XR2's right end up to XR3's; XR6's end down to the VSS rail, across XR2's body
VW m2 $xpb1 $Y_R2 $Y_TJ
# XR6's VSS end drops on Metal3, since Metal2 at the row's left end would cross PA's link to XR2
SQ m2 $xvss $Y_TAP 0.42
SQ via2 $xvss $Y_TAP 0.3
VW m3 $xvss $Y_PTAP $Y_TAP
SQ via2 $xvss $Y_PTAP 0.3
L PB1 m2 $xpb1 [expr {$Y_R2 + 1.0}]
L PC1 m2 [expr {([lindex $rt(XR3) 0] + [lindex $rt(XR4) 1]) / 2.0}] $Y_TAP
L PC2 m2 [expr {([lindex $rt(XR5) 0] + [lindex $rt(XR6) 1]) / 2.0}] $Y_TAP
# SWITCHES: XMP0 centred over its segment, PB1 to PB2; XMP1 left of it, PB2 to VSS. Each stripe drops on
# Metal2 from a via near one end: XMP0 both onto the jog track (right to PB1, left to PB2), XMP1's PB2
# stripe onto the same PB2 jog, its VSS stripe straight down to the rail. The gate leaves from the
# outer end's pad up a via stack to its Metal3 pin; the inner end's pad is drawn out to its area. A turned
# 10u/0.5u PCell is 10.74 long, its gate contacts 5.22 from its centre, its stripes 0.44 above and below.
# The VSS tie strip 7 um below keeps both within LU.b's 20 um.
set xs0 [expr {($xpb1 + $xpb2) / 2.0}]
set xs1 [expr {$xs0 - 10.74 - 1.0}]
foreach {name xs gate far near} [list XMP0 $xs0 PT0_HVB 1 -1 XMP1 $xs1 PT1_HVB -1 1] {
    TURNED $name sg13_hv_nmos $xs $Y_TSW w 10 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0
    set x0 [expr {$xs + $far * 5.14}]
    R m1 $x0 [expr {$Y_TSW - 0.23}] [expr {$x0 + $far * 0.6}] [expr {$Y_TSW + 0.23}]
    set x0 [expr {$xs + $near * 5.14}]
    R m1 $x0 [expr {$Y_TSW - 0.23}] [expr {$x0 + $near * 0.6}] [expr {$Y_TSW + 0.23}]
    set xg [expr {$xs + $far * 5.59}]
    STK $xg $Y_TSW 1 3
    PIN $gate m3 $xg 0 $Y_TSW
    set vx($name) [list [expr {$xs - 4.5}] [expr {$xs + 4.5}]]
}
lassign $vx(XMP0) xa xb
SQ via1 $xb [expr {$Y_TSW - 0.44}] 0.3
VW m2 $xb $Y_TJ [expr {$Y_TSW - 0.44}]
HW m2 $Y_TJ $xb $xpb1
SQ via1 $xa [expr {$Y_TSW + 0.44}] 0.3
VW m2 $xa $Y_TJ [expr {$Y_TSW + 0.44}]
lassign $vx(XMP1) xc xd
SQ via1 $xd [expr {$Y_TSW + 0.44}] 0.3
VW m2 $xd $Y_TJ [expr {$Y_TSW + 0.44}]
HW m2 $Y_TJ [expr {min($xd, $xpb2)}] $xa
VW m2 $xpb2 $Y_TAP $Y_TJ
SQ via1 $xc [expr {$Y_TSW - 0.44}] 0.3
VW m2 $xc $Y_PTAP [expr {$Y_TSW - 0.44}]
L PB2 m2 $xpb2 [expr {$Y_TAP + 0.45}]

# ---------------------------------------------------------------- RAMP MIRROR AND STEERING
R nwell $NW_X1 1.8 $NW_X2 [expr {$Y_SW + 1.8}]
HTIE nsd nsc 2.4 [expr {$NW_X1 + 0.3}] [expr {$NW_X2 - 0.3}]
# VDDA Metal2 rail over the well tie, on to the VDDA pin beside the stack
HW m2 2.4 [expr {$NW_X1 + 0.3}] [expr {$X_M1 - 4.47 + 0.3}] 0.6
for {set x [expr {$NW_X1 + 1.0}]} {$x < $NW_X2 - 0.5} {set x [expr {$x + 5.7}]} { SQ via1 $x 2.4 0.3 }
L VDDA m2 [expr {$NW_X1 + 0.8}] 2.4
# HALVES: each PCell two fingers on one source stripe (VDDA, down to the rail); each drain up to its
# unit's track, a dummy's drain and gate onto VDDA
set i 0
foreach pair $PAIRS {
    set xp [expr {$XCEN + ($i - 2) * $HP}]
    MOS XMH$i sg13_hv_pmos $xp $Y_UNIT $HWD $HL 2
    set xsrc [SDX $xp $HL 2 1]
    SQ via1 $xsrc $Y_UNIT 0.3
    VW m2 $xsrc 2.4 $Y_UNIT
    foreach f {0 1} unit $pair {
        set xd [SDX $xp $HL 2 [expr {2 * $f}]]
        SQ via1 $xd $Y_UNIT 0.3
        if {$unit eq "D"} {
            VW m2 $xd 2.4 $Y_UNIT
            set fx [FGX $xp $HL 2 $f]
            R m1 [expr {$fx - 1.0}] 2.4 [expr {$fx + 1.0}] [expr {$Y_UNIT - $HWD / 2.0 - 0.2}]
        } else {
            set yt [dict get $TRACK $unit]
            VW m2 $xd $Y_UNIT [expr {$yt + 0.15}]
            lappend SPAN($unit) $xd
        }
    }
    incr i
}
foreach {unit yt} $TRACK {
    lassign [lsort -real $SPAN($unit)] xa xb
    HW m2 $yt [expr {$xa - 0.15}] [expr {$xb + 0.15}]
    L $unit m2 [expr {$xa + 0.5}] $yt
}
# VBP: one bar over the top pads of the eight active halves
set ygb [expr {$Y_UNIT + $HWD / 2.0 + 0.14}]
set xga [expr {[SDX [expr {$XCEN - 2 * $HP}] $HL 2 1] + 0.21}]
set xgb [expr {[SDX [expr {$XCEN + 2 * $HP}] $HL 2 1] - 0.21}]
R m1 $xga $ygb $xgb [expr {$ygb + 0.3}]
L VBP m1 [expr {$xga + 0.5}] [expr {$ygb + 0.15}]
set xbp [expr {$XCEN + 3.0}]
STK $xbp [expr {$ygb + 0.15}] 1 3
PIN VBP m3 $xbp 0 [expr {$ygb + 0.15}]

# CASCODES AND SWITCHES: every unit's track is symmetric about the row's centre, so the four cascodes
# sit in columns over the centre, each within every track's span: its source rises 0.9 to 3 um on
# Metal3 from its unit's track, its drain feeds XMS1 (k = 1) or the steering pair XMPk
set j 0
foreach k $COLS {
    set xk [COLX $j]
    lappend KX $xk
    MOS XMK$k sg13_hv_pmos $xk $Y_CASC 6 2 1
    set xks [SDX $xk 2 1 0]
    set xkd [SDX $xk 2 1 1]
    set yt [dict get $TRACK U$k]
    SQ via2 $xks $yt 0.3
    VW m3 $xks $yt 12.2
    STK $xks 12.2 1 3
    # K LINK: cascode drain up to the switch's source
    SQ via1 $xkd 17.2 0.3
    VW m2 $xkd 17.2 19.4
    SQ via1 $xkd 19.4 0.3
    L K$k m2 $xkd 18.3
    if {$k eq "1"} {
        # XMS1: always on, drain to VRAMP, gate on VSS from its top pad down a Metal3 line
        set xs [expr {$xkd - 0.44}]
        MOS XMS1 sg13_hv_pmos $xs $Y_SW 2 0.5 1
        set xv [SDX $xs 0.5 1 0]
        STK $xv 19.6 1 3
        VW m3 $xv 19.6 [expr {$Y_VRAMP + 0.3}]
        PAD $xs $Y_SW 2 0.5 1 0 -1
        lassign [PAD $xs $Y_SW 2 0.5 1 0 1] gx gy
        set xg [expr {$xk - 2.6}]
        R m1 [expr {$xg - 0.2}] [expr {$gy - 0.15}] $gx [expr {$gy + 0.15}]
        STK $xg $gy 1 3
        VW m3 $xg $Y_PTAP $gy
        SQ via2 $xg $Y_PTAP 0.3
    } else {
        # PAIR: finger 0 to VRAMP (gate RANGE_HVB), finger 1 dumps to BOT (gate RANGE_HV)
        set xs $xkd
        if {![info exists XSA]} { set XSA [expr {$xs - 0.67}] }
        MOS XMP$k sg13_hv_pmos $xs $Y_SW 2 0.5 2
        set xv [SDX $xs 0.5 2 0]
        set xb [SDX $xs 0.5 2 2]
        STK $xv 19.6 1 3
        VW m3 $xv 19.6 [expr {$Y_VRAMP + 0.3}]
        RISE $xb 19.6 BOT
        set f0 [FGX $xs 0.5 2 0]
        set f1 [FGX $xs 0.5 2 1]
        R m1 [expr {$f0 - 0.23}] [expr {$Y_SW + 1.14}] [expr {$f0 + 0.23}] 21.76
        R m1 [expr {$f1 - 0.23}] 18.24 [expr {$f1 + 0.23}] [expr {$Y_SW - 1.14}]
        # unused pads drawn out to their minimum area
        R m1 [expr {$xs - 0.79}] [expr {$Y_SW - 1.30}] [expr {$xs - 0.21}] [expr {$Y_SW - 1.14}]
        R m1 [expr {$xs + 0.21}] [expr {$Y_SW + 1.14}] [expr {$xs + 0.79}] [expr {$Y_SW + 1.30}]
    }
    incr j
}
# VBPC: one bar over the cascodes' top pads
set xka [expr {[lindex $KX 0] - 0.98}]
set xkb [expr {[lindex $KX end] + 0.98}]
R m1 $xka [expr {$Y_CASC + 3.14}] $xkb [expr {$Y_CASC + 3.44}]
L VBPC m1 [expr {$xka + 0.3}] [expr {$Y_CASC + 3.29}]
set xbpc [expr {[lindex $KX 1] + 3.6}]
STK $xbpc [expr {$Y_CASC + 3.29}] 1 3
PIN VBPC m3 $xbpc 0 [expr {$Y_CASC + 3.29}]
# RANGE lines over the pairs, out to their pins beyond the mirror's well
set xr1 [expr {$NW_X2 + 1.5}]
set xr2 [expr {$NW_X2 + 3.0}]
R m1 $XSA 18.24 [expr {$xr1 + 0.2}] 18.50
R m1 $XSA 21.50 [expr {$xr2 + 0.2}] 21.76
L RANGE_HV m1 [expr {$XSA + 0.3}] 18.37
L RANGE_HVB m1 [expr {$XSA + 0.3}] 21.63
R m1 [expr {$xr1 - 0.2}] 18.14 [expr {$xr1 + 0.2}] 18.60
STK $xr1 18.37 1 3
PIN RANGE_HV m3 $xr1 0 18.37
R m1 [expr {$xr2 - 0.2}] 21.40 [expr {$xr2 + 0.2}] 21.86
STK $xr2 21.63 1 3
PIN RANGE_HVB m3 $xr2 0 21.63

# ---------------------------------------------------------------- SENSOR STACK
# XM1 in its own well on VTOP
set ax 1.53
set ay 5.0
set x $X_M1
set y $Y_STK
MOS XM1 sg13_hv_pmos $x $y 10 1 2
set rx [expr {$ax + 0.7}]
set ry [expr {$ay + 0.37 + 0.4}]
RINGTIE nsd nsc [expr {$x - $rx - 0.5}] [expr {$y - $ry - 0.5}] [expr {$x + $rx + 0.5}] [expr {$y + $ry + 0.5}]
R nwell [expr {$x - $rx - 0.74}] [expr {$y - $ry - 0.74}] [expr {$x + $rx + 0.74}] [expr {$y + $ry + 0.74}]
foreach side {0 2} {
    set sx [SDX $x 1 2 $side]
    HW m1 $y $sx [expr {$side == 0 ? $x - $rx - 0.2 : $x + $rx + 0.2}] 0.3
}
# gate bar joined to the middle (drain) stripe: diode
proc GATEBAR {x y} {
    R m1 [expr {$x - 1.17}] [expr {$y + 5.14}] [expr {$x + 1.17}] [expr {$y + 5.44}]
    R m1 [expr {$x - 0.13}] [expr {$y + 4.8}] [expr {$x + 0.13}] [expr {$y + 5.2}]
}
GATEBAR $x $y
L VTOP m1 [expr {$x - $rx + 0.3}] $y
set yb [expr {$y - $ry - 0.25}]
STK $x $yb 1 3
PIN VTOP m3 $x 0 $yb
# XM2 and XM3, each in an isolbox: nBuLay, NWell ring on VTOP (quiet: VDDA on the ring coupled into
# N2 and VSENSE through the ring-to-p-well junction), p+ ring on its source
proc ISOLBOX {x y l w} {
    set x1 [expr {$x - $l / 2.0}]; set x2 [expr {$x + $l / 2.0}]
    set y1 [expr {$y - $w / 2.0}]; set y2 [expr {$y + $w / 2.0}]
    R dnwell [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1.05}] $x1 [expr {$y2 - 1.05}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 1.05}] $y2 [expr {$x2 - 1.05}] $y1 $x2 $y2] {
        R nwell $a $b $c $d
    }
    RINGTIE nsd nsc [expr {$x1 + 0.24}] [expr {$y1 + 0.24}] [expr {$x2 - 0.24}] [expr {$y2 - 0.24}]
    set px [expr {1.53 + 0.6}]
    set py [expr {5.0 + 0.6}]
    RINGTIE psd psc [expr {$x - $px - 0.5}] [expr {$y - $py - 0.5}] [expr {$x + $px + 0.5}] [expr {$y + $py + 0.5}]
    # ring to VTOP: a via stack on the ring's lower side, onto the VTOP Metal3 line below the stack
    STK $x [expr {$y1 + 0.25}] 1 3
}
foreach {name bx} [list XM2 $X_B1 XM3 $X_B2] {
    MOS $name sg13_hv_nmos $bx $y 10 1 2
    ISOLBOX $bx $y $ISO_L $ISO_W
    foreach side {0 2} {
        set sx [SDX $bx 1 2 $side]
        HW m1 $y $sx [expr {$side == 0 ? $bx - 2.33 : $bx + 2.33}] 0.3
    }
    GATEBAR $bx $y
}
# VTOP Metal3 line from XM1's VTOP pin to both isolation rings
HW m3 [expr {$y - $ISO_W / 2.0 + 0.25}] $X_M1 [expr {$X_B2 + 0.3}] 0.4
# N1: XM1 gate bar to XM2 gate bar
set yg [expr {$y + 5.29}]
SQ via1 $X_M1 $yg 0.3
SQ via1 $X_B1 $yg 0.3
HW m2 $yg $X_M1 $X_B1
L N1 m2 [expr {$X_M1 + 3.0}] $yg
# N2: XM2 source ring to XM3 gate bar
set xn2 [expr {$X_B1 + 2.38}]
SQ via1 $xn2 $yg 0.3
SQ via1 $X_B2 $yg 0.3
HW m2 $yg $xn2 $X_B2
L N2 m2 [expr {$xn2 + 1.0}] $yg
# VSENSE: XM3 source ring over the sink unit to XM4's drain, and down to its pin
set xn3 [expr {$X_B2 + 2.38}]
set xd4 [SDX $X_SNK $SL $SF [expr {$SF / 2}]]
SQ via1 $xn3 $y 0.3
HW m2 $y $xn3 [expr {$xd4 + 0.15}]
L VSENSE m2 [expr {$xn3 + 0.5}] $y
set xvs [expr {$X_B2 + $ISO_L / 2.0 + 0.5}]
SQ via2 $xvs $y 0.3
PIN VSENSE m3 $xvs 0 $y

# VDDA pin on the rail
PIN VDDA m3 [expr {$X_M1 - 4.47}] 0 2.4
SQ via2 [expr {$X_M1 - 4.47}] 2.4 0.3

# ---------------------------------------------------------------- SENSOR SINK UNIT
# One PCell of twelve fingers: drains on the even stripes, sources on the odd ones, so that XM4's two
# fingers (the middle ones) share the middle stripe, VSENSE, and XM6's five on each side drain onto
# the gate bar, VBN_SINK
MOS XM46 sg13_hv_nmos $X_SNK $Y_SNK $SW $SL $SF
set ysb [expr {$Y_SNK + $SW / 2.0 + 0.14}]
set xs0 [SDX $X_SNK $SL $SF 0]
R m1 [expr {$xs0 - 0.15}] $ysb [expr {[SDX $X_SNK $SL $SF $SF] + 0.13}] [expr {$ysb + 0.3}]
L VBN_SINK m1 [expr {$xs0 + 1.0}] [expr {$ysb + 0.15}]
for {set k 0} {$k <= $SF} {incr k} {
    set sx [SDX $X_SNK $SL $SF $k]
    if {$k % 2} {
        # SOURCE: down to the VSS rail
        SQ via1 $sx $Y_SNK 0.3
        VW m2 $sx $Y_PTAP $Y_SNK
    } elseif {$k == $SF / 2} {
        # XM4's DRAIN: up to the VSENSE line
        SQ via1 $sx $Y_SNK 0.3
        VW m2 $sx $Y_SNK $Y_STK
    } else {
        # XM6's DRAIN: onto the gate bar
        R m1 [expr {$sx - 0.13}] [expr {$Y_SNK + $SW / 2.0 - 0.2}] [expr {$sx + 0.13}] [expr {$ysb + 0.1}]
    }
}
# DUMMIES: drain, gate and source on VSS; Metal1 over both stripes and the bottom pad, down to the tie
foreach side {-1 1} {
    set xd [expr {$X_SNK + $side * ($SNK_HALF + 0.6 + ($SL + 0.68) / 2.0)}]
    MOS XMSD[expr {$side < 0 ? "L" : "R"}] sg13_hv_nmos $xd $Y_SNK $SW $SL 1
    set xe [expr {$SL / 2.0 + 0.32}]
    R m1 [expr {$xd - $xe}] $Y_PTAP [expr {$xd + $xe}] [expr {$Y_SNK - $SW / 2.0 - 0.14}]
    foreach k {0 1} {
        set sx [SDX $xd $SL 1 $k]
        R m1 [expr {$sx - 0.13}] [expr {$Y_SNK - $SW / 2.0 - 0.3}] [expr {$sx + 0.13}] [expr {$Y_SNK - $SW / 2.0 + 0.2}]
    }
}
# SUBSTRATE RING: the VSS tie strip below, a tie on each side and one over the unit
set ytr [expr {$Y_SNK + $SW / 2.0 + 1.6}]
VTIE psd psc [expr {$X_SR1 + 0.25}] [expr {$Y_PTAP - 0.25}] [expr {$ytr + 0.25}]
VTIE psd psc [expr {$X_SR2 - 0.25}] [expr {$Y_PTAP - 0.25}] [expr {$ytr + 0.25}]
HTIE psd psc $ytr $X_SR1 $X_SR2
# VBN_SINK pin from the gate bar over the first drain stripe
STK $xs0 [expr {$ysb + 0.15}] 1 3
PIN VBN_SINK m3 $xs0 0 [expr {$ysb + 0.15}]

# ---------------------------------------------------------------- WRITE
select top cell
puts "LIMOS_CORE_BBOX [box values]"
foreach cell [cellname list children limos_core] { load $cell; save $cell }
load limos_core
save limos_core
gds write limos_core_magic.gds
puts "LIMOS_CORE_DONE"
quit -noprompt
