set gds_file build/layout/error_amp.gds

# DEVICE ROWS
# The P row sits above the routing channels with its bodies on VIN, and the N row below
# them with its bodies on VSS. Each line is one generator instance, placed left to right,
# and W is its finger width, so the schematic's w is W times nf. Strips alternate between
# the even and odd nets from strip 0 at the left, and nf fingers have nf + 1 strips.
# "gap N" adds N um, "tie" adds a substrate tie column to the N row, and "pair NAME"
# places the lv pair block NAME in the N row.
#   name      type          W     L     nf  even   gate   odd
set p_row {
    xmdl      sg13_hv_pmos  16    0.45  4   VIN    GATE   GATE
    xmdb      sg13_hv_pmos  15.5  0.45  14  NB     GATE   GATE
    xmcap     sg13_hv_pmos  13    0.5   5   VIN    IBIAS  NB
    xmpu      sg13_hv_pmos  5.5   0.5   1   VIN    IBIAS  GATE
    gap 1
    dummy_p1  sg13_hv_pmos  4     2     1   VIN    VIN    VIN
    xotr      sg13_hv_pmos  4     2     1   OD     IBIAS  VIN
    xmpc      sg13_hv_pmos  4     2     1   BNC    IBIAS  VIN
    xmpn      sg13_hv_pmos  4     2     1   BN     IBIAS  VIN
    xmpb      sg13_hv_pmos  4     2     1   IBIAS  IBIAS  VIN
    xmpt      sg13_hv_pmos  4     2     4   TAIL   IBIAS  VIN
    xot       sg13_hv_pmos  4     2     5   OT     IBIAS  VIN
    dummy_p2  sg13_hv_pmos  4     2     1   VIN    VIN    VIN
    gap 1
    xsb       sg13_hv_pmos  1     0.45  1   IBIAS  ENI    VIN
    xsp       sg13_hv_pmos  1     0.45  1   OP     ENI    VIN
    xokeep    sg13_hv_pmos  1     2     1   OP     IBIAS  VIN
    xopd      sg13_hv_pmos  2     0.5   2   VIN    OP     OP
    xopm      sg13_hv_pmos  2     0.5   1   VIN    OP     N1
    xsn1      sg13_hv_pmos  1     0.45  1   N1     RUN    VIN
    xmk3      sg13_hv_pmos  1     0.45  1   BK     FBC    BK2
    xmk1      sg13_hv_pmos  4     2     1   N1     N2     BK
    xbgu      sg13_hv_pmos  0.5   20    1   VIN    ENB    BG
    xbip      sg13_hv_pmos  0.5   0.45  1   VIN    BG     BGB
    xhn1      sg13_hv_pmos  0.5   16    1   VIN    BGB    N1
    gap 1
    dummy_p3  sg13_hv_pmos  2     2     1   VIN    VIN    VIN
    xmld_a    sg13_hv_pmos  2     2     2   VIN    D1     D1
    xmlr_a    sg13_hv_pmos  2     2     2   VIN    D1     N1
    xmlr_b    sg13_hv_pmos  2     2     2   VIN    D1     N1
    xmld_b    sg13_hv_pmos  2     2     2   VIN    D1     D1
    dummy_p4  sg13_hv_pmos  2     2     1   VIN    VIN    VIN
    gap 1
    xmcs      sg13_hv_pmos  10    1     4   VIN    N1     N2
    gap 1
    xmfx      sg13_hv_pmos  4     2     1   X      IBIAS  VIN
    xmty      sg13_hv_pmos  10    1     2   VIN    N1     Y
    xmfy      sg13_hv_pmos  4     2     2   VIN    IBIAS  Y
    xsy       sg13_hv_pmos  1     0.45  1   VIN    ENI    Y
    xhy       sg13_hv_pmos  1     0.45  1   VIN    BGB    Y
}
set n_row {
    pair boost
    gap 2
    tie
    xst       sg13_hv_nmos  1     0.45  1   TAIL   ENB    VSS
    xso       sg13_hv_nmos  1     0.45  1   OZ     ENB    VSS
    xod       sg13_hv_nmos  2     1     1   OZ     OZ     VSS
    xom       sg13_hv_nmos  2     1     1   VSS    OZ     OP
    tie
    dummy_n1  sg13_hv_nmos  4     2     1   VSS    VSS    VSS
    xmnb      sg13_hv_nmos  4     2     1   BN     BN     VSS
    xmnc      sg13_hv_nmos  1     4     1   BNC    BNC    VSS
    dummy_n2  sg13_hv_nmos  4     2     1   VSS    VSS    VSS
    tie
    dummy_n7  sg13_hv_nmos  8     4     1   VSS    VSS    VSS
    xoth_a    sg13_hv_nmos  8     4     1   OZ     OD     VSS
    xotd      sg13_hv_nmos  8     4     1   VSS    OD     OD
    xoth_b    sg13_hv_nmos  8     4     2   OZ     OD     VSS
    dummy_n8  sg13_hv_nmos  8     4     1   VSS    VSS    VSS
    tie
    dummy_n3  sg13_hv_nmos  4     2     1   VSS    VSS    VSS
    xmnf_a    sg13_hv_nmos  4     2     2   VSS    BN     FF
    xmnr_a    sg13_hv_nmos  4     2     2   VSS    BN     FR
    xmnr_b    sg13_hv_nmos  4     2     2   VSS    BN     FR
    xmnf_b    sg13_hv_nmos  4     2     2   VSS    BN     FF
    dummy_n4  sg13_hv_nmos  4     2     1   VSS    VSS    VSS
    tie
    xmk2      sg13_hv_nmos  1     0.45  1   BK2    RUN    VSS
    xsn2      sg13_hv_nmos  1     0.45  1   N2     ENB    VSS
    xmnd      sg13_hv_nmos  6     0.5   1   N2     N2     VSS
    xmno      sg13_hv_nmos  6     0.5   4   VSS    N2     GATE
    xmns      sg13_hv_nmos  4     2     2   VSS    BN     N2
    tie
    xbgd      sg13_hv_nmos  8     0.5   2   VSS    BN     BG
    xbgs      sg13_hv_nmos  0.5   0.45  1   BG     ENB    VSS
    xbin      sg13_hv_nmos  0.5   0.45  1   BGB    BG     VSS
    tie
    dummy_n5  sg13_hv_nmos  2.5   1     1   VSS    VSS    VSS
    xmcf_a    sg13_hv_nmos  2.5   1     2   FF     BNC    D1
    xmcr_a    sg13_hv_nmos  2.5   1     2   FR     BNC    N1
    xmcr_b    sg13_hv_nmos  2.5   1     2   FR     BNC    N1
    xmcf_b    sg13_hv_nmos  2.5   1     2   FF     BNC    D1
    dummy_n6  sg13_hv_nmos  2.5   1     1   VSS    VSS    VSS
    tie
    gap 10
    tie
    xmf1      sg13_hv_nmos  10    1     4   X      FBC    Y
    xmf2      sg13_hv_nmos  1     2     1   X      Y      VSS
    tie
}

# LV PAIR BLOCKS
# Each block is one lv instance in its own well and ring, tied to the block's ring net.
# Each drain strip is shared by two fingers of one device. The input pair (5 um fingers)
# is ordered A B C C B A above the P channel, and the overshoot pair A B B A below the
# N channel, where the VSS drains of xoa reach the N-row tie strip.
set input_ring TAIL
set input_type sg13_lv_pmos
set input_w 5
set input_l 1
set input_strips {TAIL TAIL FF TAIL FR TAIL FR TAIL FR TAIL FR TAIL FF TAIL TAIL}
set input_gates {{0 0 TAIL} {1 2 FB} {3 4 VREF} {5 6 RAMP} {7 8 RAMP} {9 10 VREF} {11 12 FB} {13 13 TAIL}}
set boost_ring OT
set boost_type sg13_lv_pmos
set boost_w 5
set boost_l 1
set boost_strips {OT OT VSS OT OZ OT OZ OT VSS OT OT}
set boost_gates {{0 0 OT} {1 2 FB} {3 4 VREF} {5 6 VREF} {7 8 FB} {9 9 OT}}

# TRACK ORDER
set n_first {X}

# PORTS
set ports {VIN VSS VREF RAMP FB FBC IBIAS ENI ENB GATE N1 RUN}

# GEOMETRY
# Finger pitch is L + 0.38 and every offset below is the generators' own.
set track_pitch 0.5
set nmos_gap 1.0

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Via with its lower pad long in y and its upper pad long in x, unless told otherwise
proc via {cut lower upper x y {lower_w 0.2} {lower_h 0.3} {upper_w 0.3} {upper_h 0.2}} {
    rect $lower [expr {$x - $lower_w/2}] [expr {$y - $lower_h/2}] [expr {$x + $lower_w/2}] [expr {$y + $lower_h/2}]
    rect $upper [expr {$x - $upper_w/2}] [expr {$y - $upper_h/2}] [expr {$x + $upper_w/2}] [expr {$y + $upper_h/2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The kit's guard ring is 0.3 um of diffusion, which leaves a thick-oxide ring under the
# 0.86 um of TGO.f, so the hv well is tied by a wider strip drawn here.
proc tie {contact diffusion x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact $x1 $y1 $x2 $y2
}

proc strip_nets {nf even odd} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $odd : $even}]
    }
    return $nets
}

proc pair_nets {pair} {
    upvar #0 ${pair}_strips strips ${pair}_gates gates
    set nets [lsort -unique $strips]
    foreach group $gates {
        set net [lindex $group 2]
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

proc row_nets {row rail} {
    set nets {}
    foreach entry [row_entries $row] {
        lassign $entry name type w l nf even gate odd
        if {$name eq "gap" || $name eq "tie"} continue
        set entry_nets [list $even $gate $odd]
        if {$name eq "pair"} {set entry_nets [pair_nets $type]}
        foreach net $entry_nets {
            if {$net ne $rail && [lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
    return $nets
}

proc row_entries {row} {
    set entries {}
    set i 0
    while {$i < [llength $row]} {
        set word [lindex $row $i]
        if {$word eq "tie"} {
            lappend entries tie
            incr i
        } elseif {$word eq "gap" || $word eq "pair"} {
            lappend entries [list $word [lindex $row [expr {$i + 1}]]]
            incr i 2
        } else {
            lappend entries [lrange $row $i [expr {$i + 7}]]
            incr i 8
        }
    }
    return $entries
}

# Place one generator instance with its channel-side gate bar edge at y_edge.
# side is -1 when the channel lies below the device (P row) and +1 when above (N row).
proc place {name type w l nf x_left y_edge side} {
    set params [sg13g2::${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params viagate 0
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set cx [expr {$x_left + $width/2}]
    set cy [expr {$y_edge - $side*(0.5 + $w/2.0)}]
    move to $x_left [expr {$cy - $height/2}]
    select clear
    return [list $cx $cy [expr {$x_left + $width}]]
}

# The near side of a device faces its channel and the far side its tie strip. Terminals on
# the rail are tied to the strip at once, and the others are queued in ::terminals.
proc connect {row cx cy w l nf strips gates rail tie_y side} {
    set pitch [expr {$l + 0.38}]
    set near [expr {$cy + $side*$w/2.0}]
    set far [expr {$cy - $side*$w/2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf/2.0)*$pitch}]
        set net [lindex $strips $k]
        if {$net eq $rail} {
            rect metal2 [expr {$x - 0.1}] [expr {$far + $side*0.2}] [expr {$x + 0.1}] [expr {$tie_y - $side*0.15}]
            via via1 metal1 metal2 $x $tie_y 0.3 0.3 0.2 0.3
        } else {
            lappend ::terminals [list $row $net $x [expr {$near - $side*0.2}]]
        }
    }
    foreach group $gates {
        lassign $group first last net
        set x1 [expr {$cx + ($first - $nf/2.0)*$pitch + 0.21}]
        set x2 [expr {$cx + ($last - $nf/2.0)*$pitch + 0.17 + $l}]
        set xg [expr {$cx + ($first + 0.5 - $nf/2.0)*$pitch}]
        rect metal1 $x1 [expr {$near + $side*0.14}] $x2 [expr {$near + $side*0.44}]
        rect metal1 $x1 [expr {$far - $side*0.14}] $x2 [expr {$far - $side*0.44}]
        if {$net eq $rail} {
            rect metal1 [expr {$xg - 0.15}] [expr {$far - $side*0.3}] [expr {$xg + 0.15}] $tie_y
        } else {
            set yv [expr {$near + $side*0.29}]
            via via1 metal1 metal2 $xg $yv 0.3 0.3 0.2 0.3
            lappend ::terminals [list $row $net $xg $yv]
        }
    }
}

# Place an lv pair block in its own well and ring. Strips on the rail drop to tie_y.
proc place_pair {cell pair row x_left y_edge side rail tie_y} {
    upvar #0 ${pair}_type type ${pair}_w w ${pair}_l l ${pair}_strips strips ${pair}_gates gates ${pair}_ring ring
    set nf [expr {[llength $strips] - 1}]
    lassign [place $cell $type $w $l $nf $x_left $y_edge $side] cx cy x_right
    set ring_near [expr {$y_edge + $side*0.4}]
    set ring_far [expr {$cy - $side*($w/2.0 + 1.0)}]
    set ring_left [expr {$x_left - 0.4}]
    box values $ring_left [expr {min($ring_near, $ring_far)}] [expr {$x_right + 0.4}] [expr {max($ring_near, $ring_far)}]
    sg13g2::nwell_draw
    connect $row $cx $cy $w $l $nf $strips $gates $rail $tie_y $side
    via via1 metal1 metal2 $ring_left $ring_near 0.3 0.3 0.2 0.3
    lappend ::terminals [list $row $ring $ring_left $ring_near]
    return [expr {$x_right + 0.4}]
}

proc widest {row} {
    set widest 0
    foreach entry [row_entries $row] {
        if {[llength $entry] == 8} {set widest [expr {max($widest, [lindex $entry 2])}]}
    }
    return $widest
}

proc crowded {jumpers x} {
    foreach used $jumpers {
        if {abs($used - $x) < 0.6} {return 1}
    }
    return 0
}

# A jumper via never lands on a stub via of its own net
proc stacked {terminals x} {
    foreach used $terminals {
        if {abs($used - $x) < 0.4} {return 1}
    }
    return 0
}

# TRACKS
# Each row has its own channel, one Metal3 track a net, in order of first use, except
# that the nets in n_first take the N tracks nearest the row. X goes there, so its stubs
# stay short and the Y track at the far side of the channel never runs beside it.
set p_nets [pair_nets input]
foreach net [row_nets $p_row VIN] {
    if {[lsearch $p_nets $net] < 0} {lappend p_nets $net}
}
set n_nets $n_first
foreach net [row_nets $n_row VSS] {
    if {[lsearch $n_nets $net] < 0} {lappend n_nets $net}
}
if {[lsearch $p_nets VSS] >= 0 || [lsearch $n_nets VIN] >= 0} {
    error "a P-row terminal on VSS or an N-row terminal on VIN has no path to its rail"
}
set p_count [llength $p_nets]
set n_count [llength $n_nets]
set y_n_edge 0.0
set y_p_edge [expr {0.9 + ($n_count - 1 + $p_count - 1)*$track_pitch + 0.8 + 1.6}]
foreach net $n_nets {
    set track_y(N,$net) [expr {$y_n_edge + 0.9 + [lsearch $n_nets $net]*$track_pitch}]
}
foreach net $p_nets {
    set track_y(P,$net) [expr {$y_p_edge - 1.6 - [lsearch $p_nets $net]*$track_pitch}]
}

load error_amp
set terminals {}

# INPUT PAIR PLACEMENT
set input_right [place_pair xin input P 0.6 $y_p_edge -1 none 0]

# P ROW PLACEMENT
set p_well_left [expr {$input_right + 4.0}]
set p_tie [expr {$y_p_edge + 0.5 + [widest $p_row] + 1.2}]
set x [expr {$p_well_left + 0.6}]
foreach entry [row_entries $p_row] {
    if {[lindex $entry 0] eq "gap"} {
        set x [expr {$x + [lindex $entry 1]}]
        continue
    }
    lassign $entry name type w l nf even gate odd
    lassign [place $name $type $w $l $nf $x $y_p_edge -1] cx cy x
    connect P $cx $cy $w $l $nf [strip_nets $nf $even $odd] [list [list 0 [expr {$nf - 1}] $gate]] VIN $p_tie -1
}
set p_well_right [expr {$x + 0.6}]
rect nwell [expr {$p_well_left - 0.9}] [expr {$y_p_edge - 1.0}] [expr {$p_well_right + 0.9}] [expr {$p_tie + 1.0}]
tie hvnsc hvnsd $p_well_left [expr {$p_tie - 0.2}] $p_well_right [expr {$p_tie + 0.2}]
rect metal1 [expr {$p_well_left - 0.6}] [expr {$p_tie - 0.2}] $p_well_left [expr {$p_tie + 0.2}]

# N ROW PLACEMENT
set n_tie [expr {$y_n_edge - 0.5 - [widest $n_row] - 1.0}]
set x 0.6
foreach entry [row_entries $n_row] {
    if {$entry eq "tie"} {
        box values [expr {$x + 0.2}] $n_tie [expr {$x + 0.5}] [expr {$y_n_edge - 1.0}]
        sg13g2::hvsubconn_draw
        set x [expr {$x + 0.7 + $nmos_gap}]
        continue
    }
    if {[lindex $entry 0] eq "gap"} {
        set x [expr {$x + [lindex $entry 1]}]
        continue
    }
    if {[lindex $entry 0] eq "pair"} {
        set pair [lindex $entry 1]
        set x [place_pair x$pair $pair N $x $y_n_edge 1 VSS $n_tie]
        continue
    }
    lassign $entry name type w l nf even gate odd
    lassign [place $name $type $w $l $nf $x $y_n_edge 1] cx cy x
    connect N $cx $cy $w $l $nf [strip_nets $nf $even $odd] [list [list 0 [expr {$nf - 1}] $gate]] VSS $n_tie 1
    set x [expr {$x + $nmos_gap}]
}
set n_right $x
box values 0.2 [expr {$n_tie - 0.15}] $n_right [expr {$n_tie + 0.15}]
sg13g2::hvsubconn_draw
rect metal1 -0.4 [expr {$n_tie - 0.15}] 0.2 [expr {$n_tie + 0.15}]

# STUBS
# Every terminal drops on Metal2 to its net's Metal3 track in its own channel.
foreach terminal $terminals {
    lassign $terminal row net x y
    set ty $track_y($row,$net)
    set side [expr {$row eq "P" ? -1 : 1}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + $side*0.15}]
    via via2 metal2 metal3 $x $ty
    lappend track_x($row,$net) $x
}

# CC
# Four units in a 2 x 2 array, centred on the generator's origin. The top plate is N1 and
# the bottom plate X, the low-impedance buffer output, which carries the larger plate
# capacitance. The lower row spans the N1 and X tracks.
set cc_unit 19.1
set cc_pitch [expr {$cc_unit + 1.8}]
set cc_left [expr {max($p_well_right, $n_right) + 8.0}]
set params [sg13g2::cap_cmim_defaults]
dict set params w $cc_unit
dict set params l $cc_unit
dict set params nx 2
dict set params ny 2
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim xcc {*}$params
select cell xcc
lassign [box values] x1 y1 x2 y2
set cc_x [expr {$cc_left - $x1}]
set cc_y [expr {$track_y(N,N1) + $cc_pitch/2}]
move to $cc_left [expr {$cc_y + $y1}]
select cell xcc
lassign [box values] x1 y1 x2 y2
select clear

# The generator joins the units of a column only, so Metal5 bars join the bottom plates.
set cc_mid_x [expr {($x1 + $x2)/2}]
set cc_mid_y [expr {($y1 + $y2)/2}]
rect metal5 [expr {$x1 + 1.0}] [expr {$cc_mid_y - 0.5}] [expr {$x2 - 1.0}] [expr {$cc_mid_y + 0.5}]
rect metal5 [expr {$cc_mid_x - 0.5}] [expr {$y1 + 1.0}] [expr {$cc_mid_x + 0.5}] [expr {$y2 - 1.0}]

# N1 climbs to TopMetal1 left of the X stack, so the two plates are reached from one side.
set n1_x [expr {$cc_left - 7.0}]
set x_x [expr {$cc_left - 2.0}]
lappend track_x(N,N1) $n1_x
lappend track_x(N,X) $x_x
set y $track_y(N,N1)
via via3 metal3 metal4 $n1_x $y 0.3 0.2 0.4 0.4
via via4 metal4 metal5 $n1_x $y 0.4 0.4 0.4 0.4
rect metal5 [expr {$n1_x - 1.0}] [expr {$y - 1.0}] [expr {$n1_x + 1.0}] [expr {$y + 1.0}]
rect metal6 [expr {$n1_x - 0.9}] [expr {$y - 0.9}] [expr {$cc_x + $cc_pitch/2 + 2.6}] [expr {$y + 0.9}]
rect via5 [expr {$n1_x - 0.31}] [expr {$y - 0.31}] [expr {$n1_x + 0.31}] [expr {$y + 0.31}]
set y $track_y(N,X)
via via3 metal3 metal4 $x_x $y 0.3 0.2 0.4 0.4
via via4 metal4 metal5 $x_x $y 0.4 0.4 0.4 0.4
rect metal5 [expr {$x_x - 0.3}] [expr {$y - 0.3}] [expr {$cc_left + 1.5}] [expr {$y + 0.3}]

# JUMPERS
# A net on both channels is joined by one Metal4 jumper where its two tracks overlap, or
# in the gap between them, so that neither track grows longer than it must.
set jumpers [list $n1_x $x_x]
foreach net $p_nets {
    if {[lsearch $n_nets $net] < 0} continue
    set terminals_x [concat $track_x(P,$net) $track_x(N,$net)]
    set low [expr {max([tcl::mathfunc::min {*}$track_x(P,$net)], [tcl::mathfunc::min {*}$track_x(N,$net)])}]
    set high [expr {min([tcl::mathfunc::max {*}$track_x(P,$net)], [tcl::mathfunc::max {*}$track_x(N,$net)])}]
    set xj [expr {$low <= $high ? round(($low + $high)*50)/100.0 : $high + 0.6}]
    set step 0
    while {[crowded $jumpers $xj] || [stacked $terminals_x $xj]} {
        incr step
        set xj [expr {$xj + ($step % 2 ? 1 : -1)*$step*0.3}]
    }
    lappend jumpers $xj
    lappend track_x(P,$net) $xj
    lappend track_x(N,$net) $xj
    via via3 metal3 metal4 $xj $track_y(P,$net) 0.3 0.2 0.2 0.3
    via via3 metal3 metal4 $xj $track_y(N,$net) 0.3 0.2 0.2 0.3
    rect metal4 [expr {$xj - 0.1}] [expr {$track_y(N,$net) - 0.15}] [expr {$xj + 0.1}] [expr {$track_y(P,$net) + 0.15}]
}

# TRACK METAL
foreach key [array names track_x] {
    lassign [split $key ,] row net
    set xs $track_x($key)
    set y $track_y($row,$net)
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $left + 1.0)}]     ;# M3.d area on one-terminal nets
    rect metal3 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    set track_left($net) [list $left $y]
}

# LABELS
# Every track carries its schematic name. VIN and VSS sit on tabs of the tie strips.
foreach net [array names track_left] {
    lassign $track_left($net) x y
    box values [expr {$x + 0.1}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    label $net c metal3
}
box values [expr {$p_well_left - 0.5}] [expr {$p_tie - 0.1}] [expr {$p_well_left - 0.3}] [expr {$p_tie + 0.1}]
label VIN c metal1
box values -0.3 [expr {$n_tie - 0.1}] -0.1 [expr {$n_tie + 0.1}]
label VSS c metal1
foreach port $ports {
    if {$port ne "VIN" && $port ne "VSS" && ![info exists track_left($port)]} {
        error "port $port has no track to carry its label"
    }
}

select top cell
gds write $gds_file
quit -noprompt
