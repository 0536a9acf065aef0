# ---------------------------------------------------------------------------
# lpf_core.tcl  drawn core: pair, splitter and divider rows
# ---------------------------------------------------------------------------
# Metal plan: metal1 stubs from device terminals to their tracks, metal2
# tracks along each row, metal3 spines at the row ends joining one net across
# rows (DL SL GXL RF RS VSS OL on the west, DR SR GXR VSS VINT mirrored on
# the east, PL and PR inside the n-well ring). The tracks next to a device row
# are VSS or nets of one side only, VSS tracks part OL from VINT and DL from
# DR, and metal2 over every tap strip shields one row from the next.

# ---- Sizes -----------------------------------------------------------------

set PAIR_DEV  sky130_fd_pr__pfet_01v8   ;# or sky130_fd_pr__pfet_01v8_lvt
set PAIR_W    2       ;# um, one pair unit
set PAIR_L    1       ;# um
set PAIR_N    10      ;# units a side: MPL (INN -> PL), MPR (INP -> PR)

set SPLIT_DEV sky130_fd_pr__pfet_01v8
set SPLIT_W   2       ;# um, one splitter unit, gate on VSS
set SPLIT_L   8       ;# um
set SPLIT_N   49      ;# units a side: MSFL, MSSL (PL), MSFR, MSSR (PR)
set SPLIT_K   5       ;# units a side on DL and DR, the rest on SL and SR

set DIV_DEV   sky130_fd_pr__nfet_01v8
set DIV_W     0.5     ;# um, one divider unit
set DIV_L     4       ;# um
set DIV_S     112     ;# diode-connected input units a side: MIL, MIR
set DIV_NCOL  39      ;# columns a side
set DIV_K     4       ;# fixed columns a side, gates on DL and DR
set DIV_P     5       ;# units in series in one column
set DIV_NBAL  0       ;# idle columns on VINT alone, gates on VSS (MCBR)

# ---- Floorplan -------------------------------------------------------------

set COLS_PER_ROW 12   ;# columns in one divider row, both sides
set SPLIT_PER_ROW 28  ;# splitter units in one row, both sides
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
if {[info exists env(LPF_CORE_GDS)]} { set OUT $env(LPF_CORE_GDS) }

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
#   lo    bottom of the poly
#   hi    top of the poly or the gate bar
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
    set bar [list [expr {[lindex $g 0] - 0.06}] [expr {[lindex $g 1] - 0.03}] \
                  [expr {[lindex $g 2] + 0.06}] [expr {[lindex $g 3] + 0.03}]]
    return [dict create cx $cx \
        dy  [list [lindex $d 1] [lindex $d 3]] \
        bar $bar \
        lo  [lindex $p 1] \
        hi  [expr {max([lindex $p 3], [lindex $bar 3])}] \
        w   [expr {[lindex $d 2] - [lindex $d 0]}]]
}

# cell origin at (x, y), upside down when flip is 1
proc place {cell x y flip} {
    setbox $x $y $x $y
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}

# ---- Devices ---------------------------------------------------------------

# pair unit and its dummies
set pcell [gen $PAIR_DEV $PAIR_W $PAIR_L 1]
set G(pair) [measure $pcell pdiff pdiffc 1]

# splitter unit and its dummies
set xcell [gen $SPLIT_DEV $SPLIT_W $SPLIT_L 1]
set G(split) [measure $xcell pdiff pdiffc 1]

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

# column pair, two columns in one strip of 2P fingers sharing the middle
# contact as their drain, which halves the drain junction on OL or VINT
set pcell2 [gen $DIV_DEV $DIV_W $DIV_L [expr {2 * $DIV_P}]]
set G(pair2) [measure $pcell2 ndiff ndiffc [expr {2 * $DIV_P}]]
cellname rename $pcell2 lpf_core_column_pair
set pcell2 lpf_core_column_pair
load $pcell2
lassign [dict get $G(pair2) dy] dy1 dy2
set k 0
foreach cx [dict get $G(pair2) cx] {
    if {$k != 0 && $k != $DIV_P && $k != 2 * $DIV_P} {
        setbox [expr {$cx - 0.145}] [expr {$dy1 - 0.1}] [expr {$cx + 0.145}] [expr {$dy2 + 0.1}]
        erase ndiffc
        erase locali
        erase viali
        erase metal1
        rect ndiff [expr {$cx - 0.145}] $dy1 [expr {$cx + 0.145}] $dy2
    }
    incr k
}

# column dummy, every contact kept and tied to VSS so that LVS drops it
set dcell [gen $DIV_DEV $DIV_W $DIV_L $DIV_P]
set G(dstrip) $G(strip)

# ---- Rows ------------------------------------------------------------------
# An item is {kind geometry cell side gate nets tie flip}. The gate net names
# a track, or is "" where the gate is tied to a contact (tie 1 west, 2 east). Nets
# name each diffusion contact west to east, "" for none. A flipped item is
# drawn upside down, its gate toward the tracks below. A row lists its tracks
# outward from the devices, and a suffix after a dot (VSS.1) names one more
# track of the same net.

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

# indices of k units spread over a side's n
proc spread {k n} {
    set out {}
    for {set m 0} {$m < $k} {incr m} {
        lappend out [expr {int(($m + 0.5) * $n / $k)}]
    }
    return $out
}

# pair
set items [list [list D pair $pcell D "" {TAIL TAIL} 1 0]]
foreach side [lindex [interleave [expr {2 * $PAIR_N}] [expr {2 * $PAIR_N}]] 0] {
    if {$side eq "L"} {
        lappend items [list U pair $pcell L INN {PL TAIL} 0 0]
    } else {
        lappend items [list U pair $pcell R INP {PR TAIL} 0 0]
    }
}
lappend items [list D pair $pcell D "" {TAIL TAIL} 1 0]
set pairrow [dict create name pair items $items above {INN INP} below {TAIL PL VSS PR}]

# splitter, the units on DL and DR spread over each side's sequence
# One side of a row is drawn upside down, so the tracks above hold that side's
# nets and those below the other's. The flipped side alternates from row to
# row, so the facing tracks of two rows belong to one side.
set xfixed [spread $SPLIT_K $SPLIT_N]
set splitrows {}
set count(L) 0
set count(R) 0
set r 0
foreach sides [interleave [expr {2 * $SPLIT_N}] $SPLIT_PER_ROW] {
    set up [expr {$r % 2 ? "L" : "R"}]
    set dn [expr {$r % 2 ? "R" : "L"}]
    set items [list [list D split $xcell D "" [list P$dn P$dn] 1 0]]
    foreach side $sides {
        set drain [expr {[lsearch $xfixed $count($side)] >= 0 ? "D$side" : "S$side"}]
        incr count($side)
        if {$side eq $up} {
            lappend items [list U split $xcell $side VSS [list P$side $drain] 0 1]
        } else {
            lappend items [list U split $xcell $side VSS.1 [list P$side $drain] 0 0]
        }
    }
    lappend items [list D split $xcell D "" [list P$dn P$dn] 1 0]
    lappend splitrows [dict create name split$r items $items \
        above [list VSS.1 P$up S$up D$up] below [list VSS P$dn S$dn D$dn]]
    incr r
}

# divider columns in pairs, fixed pairs spread over each side's sequence
# The track order swaps sides from row to row, so that GXL meets OL as often
# as GXR meets VINT. Each side's odd switched column is a single strip at
# the end of its sequence. Fixed columns take their sources from RF and
# switched ones from RS. RS swings by VDD at a range change, so its track
# runs between two VSS tracks and its spine between RF and VSS, away from
# the gates, OL and VINT. The idle columns on VINT close the last row.
set npairs [expr {$DIV_K / 2 + ($DIV_NCOL - $DIV_K) / 2}]
set nsingle [expr {($DIV_NCOL - $DIV_K) % 2}]
set nplace [expr {$npairs + $nsingle}]
set fixed [spread [expr {$DIV_K / 2}] $nplace]
set dummy_nets [repeat [expr {$DIV_P + 1}] VSS]
set idle_nets [concat VINT [repeat [expr {$DIV_P - 1}] ""] VSS]
set inner [repeat [expr {$DIV_P - 1}] ""]
set seqs [interleave [expr {2 * $nplace}] [expr {$COLS_PER_ROW / 2}]]
set colrows {}
set count(L) 0
set count(R) 0
set r 0
foreach sides $seqs {
    set items [list [list D dstrip $dcell D "" $dummy_nets 1 0]]
    set idle [expr {$r == [llength $seqs] - 1 ? $DIV_NBAL : 0}]
    for {set i 0} {$i < $idle / 2} {incr i} {
        lappend items [list U strip $scell B VSS.2 $idle_nets 0 0]
    }
    foreach side $sides {
        set drain [expr {$side eq "L" ? "OL" : "VINT"}]
        if {[lsearch $fixed $count($side)] >= 0} {
            set line D$side
            set rail RF
        } else {
            set line GX$side
            set rail RS
        }
        if {$count($side) < $npairs} {
            set nets [concat $rail $inner $drain $inner $rail]
            lappend items [list U pair2 $pcell2 $side $line $nets 0 0]
        } else {
            set nets [concat $drain $inner $rail]
            lappend items [list U strip $scell $side $line $nets 0 0]
        }
        incr count($side)
    }
    for {set i [expr {$idle / 2}]} {$i < $idle} {incr i} {
        lappend items [list U strip $scell B VSS.2 $idle_nets 0 0]
    }
    lappend items [list D dstrip $dcell D "" $dummy_nets 1 0]
    if {$r % 2 == 0} {
        set above {GXL GXR VSS.2 DL VSS.3 DR}
        set below {VSS RS VSS.4 RF OL VSS.1 VINT}
    } else {
        set above {GXR GXL VSS.2 DR VSS.3 DL}
        set below {VSS RS VSS.4 RF VINT VSS.1 OL}
    }
    lappend colrows [dict create name col$r items $items above $above below $below]
    incr r
}

# divider inputs, rows about as wide as a column row
# Each row flips one side, alternating as in the splitter. The gate bar of a
# diode unit faces the other side's tracks, so two VSS tracks part them, and
# a unit turns its VSS contact toward a neighbour of the other side.
set upitch [expr {[dict get $G(unit) w] + $GAP}]
set spitch [expr {[dict get $G(strip) w] + $GAP}]
set nmax [expr {max(2, int($COLS_PER_ROW * $spitch / $upitch) / 2 * 2)}]
set nrows [expr {max(1, int(round(2.0 * $DIV_S / $nmax)))}]
set nper [expr {int(ceil(2.0 * $DIV_S / $nrows / 2.0)) * 2}]
set inrows {}
set r 0
foreach sides [interleave [expr {2 * $DIV_S}] $nper] {
    set up [expr {$r % 2 ? "L" : "R"}]
    set dn [expr {$r % 2 ? "R" : "L"}]
    set items [list [list D unit $ucell D "" {VSS VSS} 1 0]]
    set i 0
    foreach side $sides {
        set vss [expr {$side eq $up ? "VSS.1" : "VSS"}]
        if {[lindex $sides [expr {$i - 1}]] ni [list "" $side] && $i > 0} {
            set nets [list $vss D$side]
            set tie 2
        } else {
            set nets [list D$side $vss]
            set tie 1
        }
        lappend items [list U unit $ucell $side "" $nets $tie [expr {$side eq $up}]]
        incr i
    }
    lappend items [list D unit $ucell D "" {VSS VSS} 1 0]
    lappend inrows [dict create name in$r items $items \
        above [list VSS.1 VSS.2 D$up] below [list VSS VSS.3 D$dn]]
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

# track y of each (row, track), and x of the vias on it
array set TY {}
array set TX {}

proc track_via {row track x} {
    global TY TX
    via1 $x $TY($row,$track)
    lappend TX($row,$track) $x
}

# y of a point given in a cell's own um, once placed at y
proc celly {y flip v} {
    return [expr {$flip ? $y - $v : $y + $v}]
}

# metal1 between two heights given in either order
proc vrect {x1 x2 ya yb} {
    rect metal1 $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# A stub leaves its device on the side away from its other terminals.
proc check_side {row track y ty up} {
    if {($ty > $y) != $up} { error "$row: track $track on the wrong side" }
}

# reach of a row's devices above and below their origins
proc row_reach {row} {
    global G
    set up 0.0
    set dn 0.0
    foreach it [dict get $row items] {
        set g $G([lindex $it 1])
        set hi [dict get $g hi]
        set lo [dict get $g lo]
        if {[lindex $it 7]} {
            lassign [list [expr {-$lo}] [expr {-$hi}]] hi lo
        }
        set up [expr {max($up, $hi)}]
        set dn [expr {max($dn, -$lo)}]
    }
    return [list $up $dn]
}

# height of a row with its tracks, above and below its device origins
proc row_extent {row} {
    global CLEAR TRACK
    lassign [row_reach $row] up dn
    return [list [expr {$up + $CLEAR + [llength [dict get $row above]] * $TRACK}] \
                 [expr {$dn + $CLEAR + [llength [dict get $row below]] * $TRACK}]]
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
    lassign [row_reach $row] up dn
    set ytop [expr {$y + $up + $CLEAR + $TRACK / 2.0}]
    set ybot [expr {$y - $dn - $CLEAR - $TRACK / 2.0}]
    set t 0
    foreach track [dict get $row above] {
        set TY($name,$track) [expr {$ytop + $t * $TRACK}]
        incr t
    }
    set t 0
    foreach track [dict get $row below] {
        set TY($name,$track) [expr {$ybot - $t * $TRACK}]
        incr t
    }

    set xmin $x
    foreach it $items {
        lassign $it kind geo cell side gnet nets tie flip
        set g $G($geo)
        set w [dict get $g w]
        set ox [expr {$x + $w / 2.0}]
        place $cell $ox $y $flip
        lassign [dict get $g bar] bx1 by1 bx2 by2
        lassign [dict get $g dy] dy1 dy2
        set cx [dict get $g cx]

        # gates: one bar over every finger's gate contact
        vrect [expr {$ox + $bx1}] [expr {$ox + $bx2}] [celly $y $flip $by1] [celly $y $flip $by2]

        # gate on the west contact (tie 1) or the east one (tie 2)
        if {$tie} {
            if {$tie == 1} {
                set wx [expr {$ox + [lindex $cx 0]}]
                set bx [expr {$ox + $bx1 + 0.1}]
            } else {
                set wx [expr {$ox + [lindex $cx end]}]
                set bx [expr {$ox + $bx2 - 0.1}]
            }
            vrect [expr {$wx - 0.115}] [expr {$wx + 0.115}] \
                  [celly $y $flip [expr {$dy2 - 0.2}]] [celly $y $flip $by2]
            vrect [expr {min($wx - 0.115, $bx)}] [expr {max($wx + 0.115, $bx)}] \
                  [celly $y $flip $by1] [celly $y $flip $by2]
        }

        # gate stub out to its line
        if {$gnet ne ""} {
            set ty $TY($name,$gnet)
            check_side $name $gnet $y $ty [expr {!$flip}]
            vrect [expr {$ox - 0.115}] [expr {$ox + 0.115}] [celly $y $flip $by1] $ty
            track_via $name $gnet $ox
        }

        # diffusion stubs out to their tracks
        foreach c $cx net $nets {
            if {$net eq ""} continue
            set sx [expr {$ox + $c}]
            set ty $TY($name,$net)
            check_side $name $net $y $ty $flip
            vrect [expr {$sx - 0.115}] [expr {$sx + 0.115}] $ty [celly $y $flip [expr {$dy1 + 0.2}]]
            track_via $name $net $sx
        }
        set x [expr {$x + $w + $GAP}]
    }
    return [list $xmin [expr {$x - $GAP}]]
}

# rows stacked down from ytop; returns x extent, bottom and tap strip heights
proc draw_block {rows ytop} {
    global ROW_GAP
    set y $ytop
    set xs {0 0}
    set taps {}
    foreach row $rows {
        lassign [row_extent $row] up dn
        set yd [expr {$y - $up}]
        set ex [draw_row $row $yd]
        set xs [list [expr {min([lindex $xs 0], [lindex $ex 0])}] \
                     [expr {max([lindex $xs 1], [lindex $ex 1])}]]
        set y [expr {$yd - $dn - $ROW_GAP}]
        lappend taps [expr {$y + $ROW_GAP / 2.0}]
    }
    return [list $xs [expr {$y + $ROW_GAP}] [lrange $taps 0 end-1]]
}

# ---- Pair and splitter -----------------------------------------------------
# The pair's n-well on TAIL holds the pair row alone. The splitter rows sit in
# an n-well of their own on VDD below it, because their 98 units in TAIL's
# well load TAIL with about 2 pF, which OUT's kick from the converter charges
# through the pair.

set nw_top 0.0
lassign [draw_block [list $pairrow] $nw_top] pairwx pair_bot ptaps_pair
set split_top [expr {$pair_bot - 2 * $MARGIN - $BLOCK_GAP}]
lassign [draw_block $splitrows $split_top] splitx nw_bot ntaps
set nwx [list [expr {min([lindex $pairwx 0], [lindex $splitx 0])}] \
              [expr {max([lindex $pairwx 1], [lindex $splitx 1])}]]
set pairx [list [expr {1e9}] [expr {-1e9}]]
foreach key [array names TX pair,IN*] {
    foreach x $TX($key) {
        set pairx [list [expr {min([lindex $pairx 0], $x)}] [expr {max([lindex $pairx 1], $x)}]]
    }
}

# ---- Divider block ---------------------------------------------------------

set div_top [expr {$nw_bot - 2 * $MARGIN - $BLOCK_GAP}]
lassign [draw_block $divrows $div_top] divx div_bot ptaps
foreach row $divrows { set DIVROW([dict get $row name]) 1 }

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
    place $name $x $y 0
}

# Tap strips run between the rows from ring to ring, because a ring alone
# leaves the middle of the rows over 15 um from a tap (LU.2). Metal2 over
# each strip, tied to the ring, shields the rows on either side.
proc tap_strip {diff cont half ty} {
    set x1 [expr {-$half}]
    set x2 $half
    rect $diff  $x1 [expr {$ty - 0.085}] $x2 [expr {$ty + 0.085}]
    rect locali $x1 [expr {$ty - 0.085}] $x2 [expr {$ty + 0.085}]
    rect $cont [expr {$x1 + 0.6}] [expr {$ty - 0.085}] [expr {$x2 - 0.6}] [expr {$ty + 0.085}]
    rect metal2 [expr {$x1 - 0.18}] [expr {$ty - 0.18}] [expr {$x2 + 0.18}] [expr {$ty + 0.18}]
    via1 $x1 $ty
    via1 $x2 $ty
}

# n-well rings, TAIL around the pair and VDD around the splitter
# Both rings are as wide as the splitter rows, so that the PL and PR spines
# run straight down inside both.
set nw_half [expr {max(-[lindex $nwx 0], [lindex $nwx 1])}]
set phw [expr {$nw_half + $MARGIN}]
set nring_x [expr {2 * $phw}]
set tring_h [expr {$nw_top - $pair_bot + 2 * $MARGIN}]
set tring_y [expr {($nw_top + $pair_bot) / 2.0}]
ring lpf_core_ntap $nring_x $tring_h nsd nsc nwell 0 $tring_y
set nring_h [expr {$split_top - $nw_bot + 2 * $MARGIN}]
set nring_y [expr {($split_top + $nw_bot) / 2.0}]
ring lpf_core_vtap $nring_x $nring_h nsd nsc nwell 0 $nring_y
foreach ty $ntaps { tap_strip nsd nsc $phw $ty }

# substrate ring on VSS around the dividers
set dhw [expr {max(-[lindex $divx 0], [lindex $divx 1]) + $MARGIN}]
set pring_x [expr {2 * $dhw}]
set pring_h [expr {$div_top - $div_bot + 2 * $MARGIN}]
set pring_y [expr {($div_top + $div_bot) / 2.0}]
ring lpf_core_ptap $pring_x $pring_h psd psc pwell 0 $pring_y
foreach ty $ptaps { tap_strip psd psc $dhw $ty }

# ---- Tracks and spines -----------------------------------------------------
# Long spines outside the rings, innermost first; PL and PR inside the n-well
# ring, between the rows and the ring.

set hw [expr {max($phw, $dhw)}]
set LEFT  {DL SL GXL RF RS VSS.w OL}
set RIGHT {DR SR GXR VSS.e VINT}
set i 0
foreach net $LEFT {
    set SX($net) [expr {-$hw - 1.5 - $i * $SPINE}]
    incr i
}
set i 0
foreach net $RIGHT {
    set SX($net) [expr {$hw + 1.5 + $i * $SPINE}]
    incr i
}
set SX(PL) [expr {-$nw_half - 0.6}]
set SX(PR) [expr {$nw_half + 0.6}]
lappend LEFT PL
lappend RIGHT PR

array set SPAN {}
foreach key [array names TY] {
    lassign [split $key ,] row track
    set net [lindex [split $track .] 0]
    set ty $TY($key)
    switch -- $net {
        VSS {
            set x1 $SX(VSS.w)
            set x2 $SX(VSS.e)
            via2 $x1 $ty
            via2 $x2 $ty
            lappend SPAN(VSS.w) $ty
            lappend SPAN(VSS.e) $ty
            if {[info exists DIVROW($row)]} {
                via1 [expr {-$dhw}] $ty
                via1 $dhw $ty
            }
        }
        TAIL {
            set x1 [expr {-$phw}]
            set x2 $phw
            via1 $x1 $ty
            via1 $x2 $ty
        }
        INN - INP {
            set x1 [expr {[lindex $pairx 0] - 1.0}]
            set x2 [expr {[lindex $pairx 1] + 1.0}]
        }
        default {
            if {![info exists TX($key)]} continue
            set xs [lsort -real $TX($key)]
            if {[lsearch $LEFT $net] >= 0} {
                set x1 $SX($net)
                set x2 [lindex $xs end]
            } else {
                set x1 [lindex $xs 0]
                set x2 $SX($net)
            }
            via2 $SX($net) $ty
            lappend SPAN($net) $ty
        }
    }
    set h [expr {$TRACK_W / 2.0}]
    rect metal2 [expr {$x1 - 0.18}] [expr {$ty - $h}] [expr {$x2 + 0.18}] [expr {$ty + $h}]
    set TEND($row,$track) [list $x1 $x2 $ty]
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
pin VSS  1 metal3 [expr {$SX(VSS.w) - $h}] [expr {$SY(VSS.w) - $h}] \
                  [expr {$SX(VSS.w) + $h}] [expr {$SY(VSS.w) + $h}]
lassign $TEND(pair,TAIL) x1 x2 ty
pin TAIL 2 metal2 [expr {$x1 - $h}] [expr {$ty - $h}] [expr {$x1 + $h}] [expr {$ty + $h}]
lassign $TEND(pair,INP) x1 x2 ty
pin INP  3 metal2 [expr {$x2 - $h}] [expr {$ty - $h}] [expr {$x2 + $h}] [expr {$ty + $h}]
lassign $TEND(pair,INN) x1 x2 ty
pin INN  4 metal2 [expr {$x1 - $h}] [expr {$ty - $h}] [expr {$x1 + $h}] [expr {$ty + $h}]
set n 5
foreach net {DL DR SL SR GXL GXR OL VINT} {
    if {![info exists SY($net)]} { error "no spine for port $net" }
    pin $net $n metal3 [expr {$SX($net) - $h}] [expr {$SY($net) - $h}] \
                        [expr {$SX($net) + $h}] [expr {$SY($net) + $h}]
    incr n
}
pin VDD 13 metal1 [expr {-$phw - $h}] [expr {$nring_y - $h}] [expr {-$phw + $h}] [expr {$nring_y + $h}]
set n 14
foreach net {RS RF} {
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
