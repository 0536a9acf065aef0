# ---------------------------------------------------------------------------
# lpf_core.tcl  drawn core: input pair and divider rows
# ---------------------------------------------------------------------------
# Metal plan: metal1 stubs from device terminals to their tracks, metal2
# tracks along each row (gate lines above the devices, drains and sources
# below), metal3 spines at the row ends joining one net across rows (DL GXL
# OL on the west, DR GXR VINT mirrored on the east). VSS tracks end on the
# substrate tap ring, TAIL tracks on the n-well ring.

# ---- Sizes -----------------------------------------------------------------

set PAIR_DEV  sky130_fd_pr__pfet_01v8   ;# or sky130_fd_pr__pfet_01v8_lvt
set PAIR_W    2       ;# um, one pair unit
set PAIR_L    1       ;# um
set PAIR_N    10      ;# units a side: MPL (INN -> DL), MPR (INP -> DR)

set DIV_DEV   sky130_fd_pr__nfet_01v8
set DIV_W     0.5     ;# um, one divider unit
set DIV_L     4       ;# um
set DIV_S     112     ;# diode-connected input units a side: MIL, MIR
set DIV_NCOL  39      ;# columns a side
set DIV_K     4       ;# fixed columns a side, gates on DL and DR
set DIV_P     5       ;# units in series in one column

# ---- Floorplan -------------------------------------------------------------

set COLS_PER_ROW 12   ;# column strips in one divider row, both sides
set GAP     0.6       ;# between neighbouring devices in a row
set CLEAR   0.5       ;# device to its first track
set TRACK   0.8       ;# metal2 track pitch
set TRACK_W 0.36      ;# metal2 track width
set ROW_GAP 1.4       ;# between two rows; a substrate tap strip runs in it
set MARGIN  1.2       ;# tracks and devices to the tap ring's contacts
set SPINE   1.2       ;# metal3 spine pitch
set SPINE_W 0.4       ;# metal3 spine width
set BLOCK_GAP 3.0     ;# n-well ring to substrate ring

set OUT build/layout/lpf_core.gds

# ---- Helpers ---------------------------------------------------------------

snap internal

# um on the 5 nm grid
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc setbox {x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# kit vias centred on (x, y)
proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

# bounding box of some paint, um
proc paintbox {types} {
    box values -10000000 -10000000 10000000 10000000
    select clear
    select area $types
    set bb [select bbox]
    select clear
    set out {}
    foreach v $bb { lappend out [expr {$v * 0.005}] }
    return $out
}

# one device from the kit's generator
proc gen {dev w l nf} {
    set p [sky130::${dev}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p m 1
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    return [magic::gencell_makecell sky130::$dev {*}$p]
}

# geometry of a generated device, in um from its origin:
#   cx    centres of the nf+1 diffusion contacts, west to east
#   dy    diffusion bottom and top
#   bar   metal1 over the gate contacts: x1 y1 x2 y2
#   bot   bottom of the poly
#   w     width of the diffusion
proc measure {cell dtype ctype nf} {
    load $cell
    set c [paintbox $ctype]
    set d [paintbox $dtype]
    set g [paintbox polycont]
    set p [paintbox poly]
    set x1 [expr {[lindex $c 0] + 0.085}]
    set x2 [expr {[lindex $c 2] - 0.085}]
    set cx {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cx [expr {$x1 + $i * ($x2 - $x1) / $nf}]
    }
    return [dict create cx $cx \
        dy  [list [lindex $d 1] [lindex $d 3]] \
        bar [list [expr {[lindex $g 0] - 0.06}] [expr {[lindex $g 1] - 0.03}] \
                  [expr {[lindex $g 2] + 0.06}] [expr {[lindex $g 3] + 0.03}]] \
        bot [lindex $p 1] \
        w   [expr {[lindex $d 2] - [lindex $d 0]}]]
}

# cell origin at (x, y)
proc place {cell x y} {
    setbox $x $y $x $y
    getcell $cell child 0 0
}

# ---- Devices ---------------------------------------------------------------

# pair unit and its dummies
set pcell [gen $PAIR_DEV $PAIR_W $PAIR_L 1]
set G(pair) [measure $pcell pdiff pdiffc 1]

# divider input unit and its dummies
set ucell [gen $DIV_DEV $DIV_W $DIV_L 1]
set G(unit) [measure $ucell ndiff ndiffc 1]

# divider column
# The generator contacts every source and drain of every finger and has no
# key to leave them out, so the inner contacts of a P-finger cell are erased
# here. The column is then one diffusion strip with bare inner nodes.
set scell [gen $DIV_DEV $DIV_W $DIV_L $DIV_P]
set G(strip) [measure $scell ndiff ndiffc $DIV_P]
cellname rename $scell lpf_core_column
set scell lpf_core_column
load $scell
lassign [dict get $G(strip) dy] dy1 dy2
foreach cx [lrange [dict get $G(strip) cx] 1 end-1] {
    setbox [expr {$cx - 0.145}] [expr {$dy1 - 0.1}] [expr {$cx + 0.145}] [expr {$dy2 + 0.1}]
    erase ndiffc
    erase locali
    erase viali
    erase metal1
    rect ndiff [expr {$cx - 0.145}] $dy1 [expr {$cx + 0.145}] $dy2
}

# column dummy, every contact kept and tied to VSS so that LVS drops it
set dcell [gen $DIV_DEV $DIV_W $DIV_L $DIV_P]
set G(dstrip) $G(strip)

# ---- Rows ------------------------------------------------------------------
# An item is {kind geometry cell side gate nets tie}. The gate net is the
# line above the row, or "" where the gate is tied to the west contact
# (tie 1). Nets name each diffusion contact west to east, "" for none.

proc repeat {count value} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out $value }
    return $out
}

# sides L and R of count items in rows of at most per_row, ABBA along the
# whole sequence, so both sides get exactly count / 2 (count is even); a
# balanced odd row is mirrored (BAAB) for a checkerboard between rows
proc interleave {count per_row} {
    set rows {}
    for {set start 0} {$start < $count} {incr start $per_row} {
        set row {}
        set balance 0
        for {set g $start} {$g < min($start + $per_row, $count)} {incr g} {
            set side [expr {($g % 4 == 0 || $g % 4 == 3) ? "L" : "R"}]
            lappend row $side
            incr balance [expr {$side eq "L" ? 1 : -1}]
        }
        if {[llength $rows] % 2 == 1 && $balance == 0} {
            set row [string map {L R R L} $row]
        }
        lappend rows $row
    }
    return $rows
}

# pair
set items [list [list D pair $pcell D "" {TAIL TAIL} 1]]
foreach side [lindex [interleave [expr {2 * $PAIR_N}] [expr {2 * $PAIR_N}]] 0] {
    if {$side eq "L"} {
        lappend items [list U pair $pcell L INN {DL TAIL} 0]
    } else {
        lappend items [list U pair $pcell R INP {DR TAIL} 0]
    }
}
lappend items [list D pair $pcell D "" {TAIL TAIL} 1]
set pairrow [dict create name pair items $items above {INN INP} below {DL DR TAIL}]

# divider columns, fixed ones spread over each side's sequence
set fixed {}
for {set m 0} {$m < $DIV_K} {incr m} {
    lappend fixed [expr {int(($m + 0.5) * $DIV_NCOL / $DIV_K)}]
}
set dummy_nets [repeat [expr {$DIV_P + 1}] VSS]
set colrows {}
set count(L) 0
set count(R) 0
set r 0
foreach sides [interleave [expr {2 * $DIV_NCOL}] $COLS_PER_ROW] {
    set items [list [list D dstrip $dcell D "" $dummy_nets 1]]
    foreach side $sides {
        set drain [expr {$side eq "L" ? "OL" : "VINT"}]
        set nets [concat $drain [repeat [expr {$DIV_P - 1}] ""] VSS]
        set line [expr {[lsearch $fixed $count($side)] >= 0 ? "D$side" : "GX$side"}]
        incr count($side)
        lappend items [list U strip $scell $side $line $nets 0]
    }
    lappend items [list D dstrip $dcell D "" $dummy_nets 1]
    lappend colrows [dict create name col$r items $items above {GXL DL DR GXR} below {OL VINT VSS}]
    incr r
}

# divider inputs, rows about as wide as a column row
set upitch [expr {[dict get $G(unit) w] + $GAP}]
set spitch [expr {[dict get $G(strip) w] + $GAP}]
set nmax [expr {max(2, int($COLS_PER_ROW * $spitch / $upitch) / 2 * 2)}]
set nrows [expr {max(1, int(round(2.0 * $DIV_S / $nmax)))}]
set nper [expr {int(ceil(2.0 * $DIV_S / $nrows / 2.0)) * 2}]
set inrows {}
set r 0
foreach sides [interleave [expr {2 * $DIV_S}] $nper] {
    set items [list [list D unit $ucell D "" {VSS VSS} 1]]
    foreach side $sides {
        lappend items [list U unit $ucell $side "" [list D$side VSS] 1]
    }
    lappend items [list D unit $ucell D "" {VSS VSS} 1]
    lappend inrows [dict create name in$r items $items above {} below {DL DR VSS}]
    incr r
}

# divider order: half the column rows, the input rows, the rest
set ncr [llength $colrows]
set half [expr {($ncr + 1) / 2}]
set divrows [concat [lrange $colrows 0 [expr {$half - 1}]] $inrows \
                    [lrange $colrows $half end]]

# ---- Top cell --------------------------------------------------------------

load lpf_core
box values 0 0 0 0

# track y of each (row, net), and x of the vias on it
array set TY {}
array set TX {}

proc track_via {row net x} {
    global TY TX
    via1 $x $TY($row,$net)
    lappend TX($row,$net) $x
}

# draw one row with its device origins at y; returns the row's x extent
proc draw_row {row y} {
    global G GAP CLEAR TRACK TY TX
    set name  [dict get $row name]
    set items [dict get $row items]

    # x of each item's origin, the row centred on x = 0
    set total 0.0
    foreach it $items {
        set total [expr {$total + [dict get $G([lindex $it 1]) w] + $GAP}]
    }
    set x [expr {-($total - $GAP) / 2.0}]

    # track heights
    set g0 $G([lindex [lindex $items 0] 1])
    set ytop [expr {$y + [lindex [dict get $g0 bar] 3] + $CLEAR + $TRACK / 2.0}]
    set ybot [expr {$y + [dict get $g0 bot] - $CLEAR - $TRACK / 2.0}]
    set t 0
    foreach net [dict get $row above] {
        set TY($name,$net) [expr {$ytop + $t * $TRACK}]
        incr t
    }
    set t 0
    foreach net [dict get $row below] {
        set TY($name,$net) [expr {$ybot - $t * $TRACK}]
        incr t
    }

    set xmin $x
    foreach it $items {
        lassign $it kind geo cell side gnet nets tie
        set g $G($geo)
        set w [dict get $g w]
        set ox [expr {$x + $w / 2.0}]
        place $cell $ox $y
        lassign [dict get $g bar] bx1 by1 bx2 by2
        lassign [dict get $g dy] dy1 dy2
        set cx [dict get $g cx]

        # gates: one bar over every finger's gate contact
        rect metal1 [expr {$ox + $bx1}] [expr {$y + $by1}] [expr {$ox + $bx2}] [expr {$y + $by2}]

        # gate on the west contact
        if {$tie} {
            set wx [expr {$ox + [lindex $cx 0]}]
            rect metal1 [expr {$wx - 0.115}] [expr {$y + $dy2 - 0.2}] [expr {$wx + 0.115}] [expr {$y + $by2}]
            rect metal1 [expr {$wx - 0.115}] [expr {$y + $by1}] [expr {$ox + $bx1 + 0.1}] [expr {$y + $by2}]
        }

        # gate stub up to its line
        if {$gnet ne ""} {
            set ty $TY($name,$gnet)
            rect metal1 [expr {$ox - 0.115}] [expr {$y + $by1}] [expr {$ox + 0.115}] $ty
            track_via $name $gnet $ox
        }

        # diffusion stubs down to their tracks
        foreach c $cx net $nets {
            if {$net eq ""} continue
            set sx [expr {$ox + $c}]
            set ty $TY($name,$net)
            rect metal1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] [expr {$y + $dy1 + 0.2}]
            track_via $name $net $sx
        }
        set x [expr {$x + $w + $GAP}]
    }
    return [list $xmin [expr {$x - $GAP}]]
}

# height of a row above and below its device origins
proc row_extent {row} {
    global G CLEAR TRACK
    set g $G([lindex [lindex [dict get $row items] 0] 1])
    set up [expr {[lindex [dict get $g bar] 3] + $CLEAR + [llength [dict get $row above]] * $TRACK}]
    set dn [expr {-[dict get $g bot] + $CLEAR + [llength [dict get $row below]] * $TRACK}]
    return [list $up $dn]
}

# ---- Pair block ------------------------------------------------------------

lassign [row_extent $pairrow] up dn
set ypair [expr {-$up}]
set pairx [draw_row $pairrow $ypair]
set pair_top 0.0
set pair_bot [expr {$ypair - $dn}]

# ---- Divider block ---------------------------------------------------------

set y [expr {$pair_bot - 2 * $MARGIN - $BLOCK_GAP}]
set div_top $y
set divx {0 0}
set taps {}
foreach row $divrows {
    lassign [row_extent $row] up dn
    set yd [expr {$y - $up}]
    set ex [draw_row $row $yd]
    set divx [list [expr {min([lindex $divx 0], [lindex $ex 0])}] \
                   [expr {max([lindex $divx 1], [lindex $ex 1])}]]
    set y [expr {$yd - $dn - $ROW_GAP}]
    lappend taps [expr {$y + $ROW_GAP / 2.0}]
}
set div_bot [expr {$y + $ROW_GAP}]
set taps [lrange $taps 0 end-1]

# ---- Tap rings -------------------------------------------------------------
# The kit's guard-ring procedure sets FIXED_BBOX on its cell, so each ring
# gets a subcell of its own. Sizes are to the ring contacts' centres.

proc ring {name gw gh diff cont sub x y} {
    load $name
    box values 0 0 0 0
    set p [dict merge $sky130::ruleset [dict create \
        plus_diff_type $diff plus_contact_type $cont sub_type $sub \
        full_metal 1 viagl 100 viagr 100 viagt 0 viagb 0]]
    sky130::guard_ring $gw $gh $p
    load lpf_core
    place $name $x $y
}

# n-well ring on TAIL around the pair; its n-well covers the pair
set phw [expr {max(-[lindex $pairx 0], [lindex $pairx 1]) + $MARGIN}]
set nring_x [expr {2 * $phw}]
set nring_h [expr {$pair_top - $pair_bot + 2 * $MARGIN}]
set nring_y [expr {($pair_top + $pair_bot) / 2.0}]
ring lpf_core_ntap $nring_x $nring_h nsd nsc nwell 0 $nring_y

# substrate ring on VSS around the dividers
set dhw [expr {max(-[lindex $divx 0], [lindex $divx 1]) + $MARGIN}]
set pring_x [expr {2 * $dhw}]
set pring_h [expr {$div_top - $div_bot + 2 * $MARGIN}]
set pring_y [expr {($div_top + $div_bot) / 2.0}]
ring lpf_core_ptap $pring_x $pring_h psd psc pwell 0 $pring_y

# Tap strips run between the divider rows from ring to ring, because the
# ring alone leaves the middle of the rows over 15 um from a p-tap (LU.2).
foreach ty $taps {
    set x1 [expr {-$pring_x / 2.0}]
    set x2 [expr {$pring_x / 2.0}]
    rect psd    $x1 [expr {$ty - 0.085}] $x2 [expr {$ty + 0.085}]
    rect locali $x1 [expr {$ty - 0.085}] $x2 [expr {$ty + 0.085}]
    rect psc [expr {$x1 + 0.6}] [expr {$ty - 0.085}] [expr {$x2 - 0.6}] [expr {$ty + 0.085}]
}

# ---- Tracks and spines -----------------------------------------------------

set hw [expr {max($phw, $dhw)}]
set LEFT  {DL GXL OL}
set RIGHT {DR GXR VINT}
foreach i {0 1 2} {
    set SX([lindex $LEFT $i])  [expr {-$hw - 1.5 - $i * $SPINE}]
    set SX([lindex $RIGHT $i]) [expr {$hw + 1.5 + $i * $SPINE}]
}

array set SPAN {}
foreach key [array names TY] {
    lassign [split $key ,] row net
    set ty $TY($key)
    if {![info exists TX($key)]} {
        if {$net ni {INN INP}} continue
        set TX($key) {0.0}
    }
    set xs [lsort -real $TX($key)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    switch -- $net {
        VSS {
            set x1 [expr {-$pring_x / 2.0}]
            set x2 [expr {$pring_x / 2.0}]
            via1 $x1 $ty
            via1 $x2 $ty
        }
        TAIL {
            set x1 [expr {-$nring_x / 2.0}]
            set x2 [expr {$nring_x / 2.0}]
            via1 $x1 $ty
            via1 $x2 $ty
        }
        INN - INP {
            set x1 [expr {-$nring_x / 2.0 + 1.0}]
            set x2 [expr {$nring_x / 2.0 - 1.0}]
        }
        default {
            if {[lsearch $LEFT $net] >= 0} { set x1 $SX($net) } else { set x2 $SX($net) }
            via2 $SX($net) $ty
            lappend SPAN($net) $ty
        }
    }
    set h [expr {$TRACK_W / 2.0}]
    rect metal2 [expr {$x1 - 0.18}] [expr {$ty - $h}] [expr {$x2 + 0.18}] [expr {$ty + $h}]
    set TEND($row,$net) [list $x1 $x2 $ty]
}

foreach net [concat $LEFT $RIGHT] {
    if {![info exists SPAN($net)]} continue
    set ys [lsort -real $SPAN($net)]
    set h [expr {$SPINE_W / 2.0}]
    rect metal3 [expr {$SX($net) - $h}] [expr {[lindex $ys 0] - 0.3}] \
                [expr {$SX($net) + $h}] [expr {[lindex $ys end] + 0.3}]
    set SY($net) [lindex $ys end]
}

# ---- Ports -----------------------------------------------------------------
# numbered in the schematic's order

proc pin {name n layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}

set h 0.13
# VSS and TAIL on a rail track's via at the ring
set k [lindex [lsort [array names TEND *,VSS]] 0]
lassign $TEND($k) x1 x2 ty
pin VSS  1 metal2 [expr {$x1 - $h}] [expr {$ty - $h}] [expr {$x1 + $h}] [expr {$ty + $h}]
lassign $TEND(pair,TAIL) x1 x2 ty
pin TAIL 2 metal2 [expr {$x1 - $h}] [expr {$ty - $h}] [expr {$x1 + $h}] [expr {$ty + $h}]
lassign $TEND(pair,INP) x1 x2 ty
pin INP  3 metal2 [expr {$x2 - $h}] [expr {$ty - $h}] [expr {$x2 + $h}] [expr {$ty + $h}]
lassign $TEND(pair,INN) x1 x2 ty
pin INN  4 metal2 [expr {$x1 - $h}] [expr {$ty - $h}] [expr {$x1 + $h}] [expr {$ty + $h}]
set n 5
foreach net {DL DR GXL GXR OL VINT} {
    if {![info exists SY($net)]} { incr n; continue }
    pin $net $n metal3 [expr {$SX($net) - $h}] [expr {$SY($net) - $h}] \
                        [expr {$SX($net) + $h}] [expr {$SY($net) + $h}]
    incr n
}

# ---- Output ----------------------------------------------------------------

select top cell
set bb [select bbox]
puts [format "lpf_core: %.2f um by %.2f um" \
    [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]]
file mkdir [file dirname $OUT]
gds write $OUT
puts "lpf_core: wrote $OUT"
quit -noprompt
