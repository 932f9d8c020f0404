# ----------------------------------------------------------------------------
# sar_comparator.tcl: Magic layout of the double-tail comparator
# ----------------------------------------------------------------------------
# Every device is a kit PCell without guard ring or vias.  Sources and drains
# drop on Metal2 to Metal3 tracks in the channel below their row, gates rise on
# Metal4 to the channel above, so the two never cross on one layer.  Nets that
# appear in more than one channel are joined by vertical Metal4 links.  The
# cell is the mirror image of itself about x = 0 with the partner nets swapped,
# because a fraction of a femtofarad between the two halves of din, dip, lp or
# ln shows as a systematic offset.  Where two partners must cross the centre,
# they take adjacent tracks between two tracks of one net, and their order is
# reversed in the next channel that holds both.

drc off
snap internal
units microns
cellname create sar_comparator
load sar_comparator

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# ---------------------------------------------------------------- nets
array set partner {
    inp inn  din dip  lp ln  x1 x2  lpb lnb  lpd lnd  outp outn  sp sn
}
foreach {a b} [array get partner] { set partner($b) $a }

proc mirror {net} {
    global partner
    if {[info exists partner($net)]} { return $partner($net) }
    return $net
}

# nets whose tracks span the centre line alike on both sides
set common {vdd vss clk clkb tail ltail}

# ---------------------------------------------------------------- floorplan
# channel bases (track 0) and track pitch, from the bottom up
set pitch 0.55
set edge  16.1
array set base {cE 0.0 cD 9.75 cC 21.15 cB 29.25 cA 39.05}
set top 43.4
set yN 7.5
set yB 18.4
set yA 26.5
set yP 37.3

# Track indices of each net in each channel, 0 being the lowest.  Partners
# that stay on their own side share one track.
array set track {
    cA,lpb {0 3}  cA,lnb {0 3}  cA,lp 1      cA,ln 2      cA,lpd 4
    cA,lnd 4      cA,clk 5      cA,outp 6    cA,outn 7
    cB,inn 0      cB,inp 1      cB,tail 2    cB,t2 3      cB,t1 4
    cB,clkb 5     cB,lp 6       cB,ln 6      cB,x1 7      cB,x2 7
    cB,lpb 8      cB,lnb 8      cB,lpd 9     cB,lnd 9     cB,outp 10
    cB,outn 10    cB,vdd 11
    cC,inp 0      cC,inn 1      cC,tail {2 5} cC,din 3    cC,dip 4
    cD,outp 0     cD,outn 0     cD,lpd 1     cD,lnd 1     cD,lpb 2
    cD,lnb 2      cD,clkb {3 6} cD,ln 4      cD,lp 5      cD,clk 7
    cD,tail {8 11} cD,dip 9     cD,din 10
    cE,vss 0      cE,clkb 1     cE,ltail 2   cE,din 3     cE,dip 3
    cE,x1 4       cE,x2 4       cE,lp 5      cE,ln 5      cE,lpb 6
    cE,lnb 6      cE,lpd 7      cE,lnd 7     cE,outp 8    cE,outn 8
    cE,sp 9       cE,sn 9
}

proc tracky {channel net} {
    global base track pitch
    set ys {}
    foreach index $track($channel,$net) {
        lappend ys [expr {$base($channel) + $pitch * $index}]
    }
    return [lsort -real $ys]
}

# every x where a track is contacted, for its extent
proc touch {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

# ---------------------------------------------------------------- connections
# Vias sit clear of the PCells' own contacts, which Magic would otherwise
# merge into stacked contacts with odd cuts.

# source, drain or tap whose Metal1 ends at y, down to its tracks
proc down {x y channel net} {
    set ys [tracky $channel $net]
    set yv [expr {$y - 0.3}]
    rect m1   [expr {$x-0.13}] [expr {$yv-0.15}] [expr {$x+0.13}] [expr {$y+0.05}]
    rect m2   [expr {$x-0.1}]  [expr {[lindex $ys 0]-0.15}] [expr {$x+0.1}] [expr {$yv+0.15}]
    rect via1 [expr {$x-0.1}]  [expr {$yv-0.1}]  [expr {$x+0.1}]  [expr {$yv+0.1}]
    foreach ty $ys {
        rect via2 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
    }
    touch $channel $net $x
}

# gate contact with its lower edge at y to its tracks, above or below
proc up {x y channel net} {
    set ys [tracky $channel $net]
    rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] [expr {$y+0.7}]
    foreach layer {m2 m3} {
        rect $layer [expr {$x-0.15}] [expr {$y+0.35}] [expr {$x+0.15}] [expr {$y+0.85}]
    }
    set low  [expr {min($y+0.35, [lindex $ys 0]-0.15)}]
    set high [expr {max($y+0.65, [lindex $ys end]+0.15)}]
    rect m4 [expr {$x-0.1}] $low [expr {$x+0.1}] $high
    foreach via {via1 via2 via3} {
        rect $via [expr {$x-0.1}] [expr {$y+0.4}] [expr {$x+0.1}] [expr {$y+0.6}]
    }
    foreach ty $ys {
        rect via3 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
    }
    touch $channel $net $x
}

# Metal4 line joining one net's tracks in several channels
proc link {x net channels} {
    set all {}
    foreach channel $channels {
        foreach ty [tracky $channel $net] {
            lappend all $ty
            rect via3 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
        }
        touch $channel $net $x
    }
    set all [lsort -real $all]
    rect m4 [expr {$x-0.1}] [expr {[lindex $all 0]-0.15}] [expr {$x+0.1}] [expr {[lindex $all end]+0.15}]
}

# ---------------------------------------------------------------- devices
# Terminal positions follow the PCell: source and drain strips at l/2 + 0.19
# from the centre, strip ends and gate pad from the width.  Below 0.4 um the
# PCell's own gate pad sits 0.16 um from the strips (M1.b), so those devices
# get a gate contact drawn here, 0.3 um above the diffusion.  The inner strip
# faces the centre line.
proc device {name type w l x y inner gate outer above below {fingers 1}} {
    set narrow [expr {$w < 0.4}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $fingers guard 0 \
        topc [expr {!$narrow}] botc 0 viasrc 0 viadrn 0 viagate 0]
    load sar_comparator
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    if {$x < 0} { sideways }
    if {$narrow} {
        set ys [expr {$y - 0.105}]
        set top [expr {$y + 0.3}]
        rect poly [expr {$x-$l/2.0}] [expr {$y+0.2}] [expr {$x+$l/2.0}] $top
        rect poly [expr {$x-0.15}] $top [expr {$x+0.15}] [expr {$top+0.32}]
        rect pc   [expr {$x-0.08}] [expr {$top+0.08}] [expr {$x+0.08}] [expr {$top+0.24}]
        set yg [expr {$top + 0.08}]
    } else {
        set ys [expr {$y - $w/2.0 - 0.025}]
        set yg [expr {$y + $w/2.0 + 0.02}]
    }
    if {$fingers == 2} {
        # inner terminal on both outer strips, outer terminal in the middle
        set pitch2 [expr {$l + 0.38}]
        down [expr {$x - $pitch2}] $ys $below $inner
        down $x $ys $below $outer
        down [expr {$x + $pitch2}] $ys $below $inner
        rect m1 [expr {$x-$pitch2/2.0-0.13}] $yg [expr {$x+$pitch2/2.0+0.13}] [expr {$yg+0.21}]
    } else {
        set offset [expr {$x < 0 ? -($l/2.0 + 0.19) : $l/2.0 + 0.19}]
        down [expr {$x - $offset}] $ys $below $inner
        down [expr {$x + $offset}] $ys $below $outer
    }
    up $x $yg $above $gate
}

# a device right of the centre and its mirror image on the left
proc pair {right left type w l x y inner gate outer above below} {
    device $right $type $w $l $x $y $inner $gate $outer $above $below
    device $left $type $w $l -$x $y [mirror $inner] [mirror $gate] [mirror $outer] $above $below
}

# ---------------------------------------------------------------- PMOS row
# tail switch MT in the centre, its cut-off pair MH1 and MH2 beside it
foreach {right left w l x inner gate outer} {
    MP1  MP2  1   0.3  4.1  lp   ln   vdd
    MS1  MS2  0.5 0.13 5.6  lp   clk  vdd
    MS3  MS4  0.5 0.13 7.1  x1   clk  vdd
    MB1  MB5  0.3 0.13 8.6  lpb  lp   vdd
    MB3  MB7  0.5 0.13 10.1 lpd  lpb  vdd
    MSR1 MSR5 0.5 0.13 11.6 outp lpd  vdd
    MSR2 MSR6 0.5 0.13 13.1 outp outn vdd
} {
    pair $right $left pmos $w $l $x $yP $inner $gate $outer cA cB
}
device MH1 pmos 1 0.13  2.6 $yP t1 lpb t2   cA cB
device MH2 pmos 1 0.13 -2.6 $yP t2 lnb tail cA cB
device MC1 pmos 1 0.13 14.6 $yP clkb clk vdd cA cB
# MT's gate goes down to clkb in the channel below
device MT  pmos 1 2 0 $yP vdd clkb t1 cB cB

# ---------------------------------------------------------------- NMOS row
foreach {right left w l x inner gate outer} {
    MN1  MN2  1    0.3  1.8  lp   ln   x1
    MI1  MI2  2    0.5  3.5  x1   dip  ltail
    MR2  MR1  0.3  0.13 5.2  dip  clkb vss
    MB2  MB6  0.15 0.13 6.7  lpb  lp   vss
    MB4  MB8  0.3  0.13 8.2  lpd  lpb  vss
    MSR3 MSR7 0.5  0.13 9.7  outp lpd  sp
    MSR4 MSR8 0.5  0.13 11.2 sp   outn vss
} {
    pair $right $left nmos $w $l $x $yN $inner $gate $outer cD cE
}
# MT2 (2 um) as two 1 um fingers around one source, so that ltail meets the
# latch halves alike
device MT2 nmos 1   0.13 0    $yN ltail clk vss cD cE 2
device MC2 nmos 0.5 0.13 13.0 $yN clkb  clk vss cD cE

# ---------------------------------------------------------------- input pair
# M1 (A) and M2 (B) as four 2-finger units each over two rows, with a dummy
# at each end: D A B A B D over D B A B A D.  The pattern is common-centroid,
# and the mirror image of each unit is a unit of the other side.
proc unit {name x y net drain gate above below} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3 l 1 nf 2 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0]
    load sar_comparator
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    if {$x < 0} { sideways }
    if {$net eq "dummy"} {
        # all terminals to the n-tap strip below
        rect m1 [expr {$x-1.53}] [expr {$y-2.45}] [expr {$x+1.53}] [expr {$y+1.73}]
        return
    }
    rect m1 [expr {$x-1.13}] [expr {$y+1.52}] [expr {$x+1.13}] [expr {$y+1.73}]
    set ys [expr {$y - 1.525}]
    down [expr {$x-1.38}] $ys $below $drain
    down $x $ys $below tail
    down [expr {$x+1.38}] $ys $below $drain
    up $x [expr {$y + 1.52}] $above $gate
}

foreach {row y above below pattern} [list \
    a $yA cB cC {dummy A B A B dummy} \
    b $yB cC cD {dummy B A B A dummy} \
] {
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {($k - 2.5) * 3.4}]
        switch [lindex $pattern $k] {
            A     { unit M1_$row$k $x $y A din inp $above $below }
            B     { unit M2_$row$k $x $y B dip inn $above $below }
            dummy { unit MD_$row$k $x $y dummy - - $above $below }
        }
    }
}

# ---------------------------------------------------------------- taps and well
proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect nsc [expr {$x1+0.1}] [expr {$y-0.1}] [expr {$x2-0.1}] [expr {$y+0.1}]
}
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    rect psc [expr {$x1+0.1}] [expr {$y-0.1}] [expr {$x2-0.1}] [expr {$y+0.1}]
}

# n-tap strips under the PMOS row and each pair row, joined by Metal1 straps
# at both edges that also carry vdd to the top edge
foreach y [list [expr {$yP - 1.3}] [expr {$yA - 2.3}] [expr {$yB - 2.3}]] {
    ntap -15.0 15.0 $y
    rect m1 -15.95 [expr {$y-0.1}] -14.9 [expr {$y+0.1}]
    rect m1 14.9 [expr {$y-0.1}] 15.95 [expr {$y+0.1}]
}
foreach side {-1 1} {
    rect m1 [expr {min(15.65*$side, 15.95*$side)}] [expr {$yB - 2.4}] \
        [expr {max(15.65*$side, 15.95*$side)}] $top
    down [expr {15.8*$side}] [expr {$yP - 1.2}] cB vdd
}
rect nwell -15.4 [expr {$yB - 2.9}] 15.4 [expr {$yP + 1.0}]

ptap -14.2 14.2 [expr {$yN - 1.9}]
down -13.9 [expr {$yN - 2.0}] cE vss
down  13.9 [expr {$yN - 2.0}] cE vss

# ---------------------------------------------------------------- load capacitors
# CD1 (din) and CD2 (dip) sit over the channel between the pair rows.  The
# Metal5 plate reaches its net's link through a tab below, and the TopMetal1
# plate (vss) reaches a Metal5 island outside and a vss line down to the
# bottom channel.
proc load_cap {name side} {
    global yB
    set xc [expr {4.6 * $side}]
    set yc 22.5
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 5.7 l 5.7]
    load sar_comparator
    box values $xc $yc $xc $yc
    getcell $cell child 0 0
    identify $name
    if {$side < 0} { sideways }
    foreach {layer a b y1 y2} {
        m5   -0.9  -0.4  -4.25 -3.4
        via4 -0.75 -0.55 -4.1  -3.9
        m6    1.9   6.1  -0.9   0.9
        m5    3.95  5.85 -0.95  0.95
        via5  4.59  5.21 -0.31  0.31
        via4  5.45  5.65 -0.1   0.1
    } {
        set x1 [expr {$xc + $side*$a}]
        set x2 [expr {$xc + $side*$b}]
        rect $layer [expr {min($x1,$x2)}] [expr {$yc+$y1}] [expr {max($x1,$x2)}] [expr {$yc+$y2}]
    }
    set x [expr {$xc + $side*5.55}]
    rect m4 [expr {$x-0.1}] -0.15 [expr {$x+0.1}] [expr {$yc+0.15}]
    rect via3 [expr {$x-0.1}] -0.1 [expr {$x+0.1}] 0.1
    touch cE vss $x
}
load_cap CD1 -1
load_cap CD2 1

# ---------------------------------------------------------------- links
# Partner links are drawn right of the centre and mirrored.
foreach {x net channels} {
    0.9   lp   {cA cB cD cE}
    2.6   x1   {cB cE}
    3.95  dip  {cC cD cE}
    7.6   lpb  {cA cB cD cE}
    9.2   lpd  {cA cB cD cE}
    10.6  outp {cA cB cE}
    -12.35 outp {cA cD}
    11.5  inn  {cB cC}
    4.5   clkb {cB cD cE}
    6.15  tail {cB cC cD}
    13.85 clk  {cA cD}
} {
    link $x $net $channels
    link [expr {-$x}] [mirror $net] $channels
}

# inp and inn leave the cell at its left and right edges
foreach channel {cB cC} {
    touch $channel inp -$edge
    touch $channel inn $edge
}

# ---------------------------------------------------------------- tracks
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs [lsort -real $reach($key)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$net in $common} {
        set x2 [expr {max(abs($x1), abs($x2))}]
        set x1 [expr {-$x2}]
    }
    foreach ty [tracky $channel $net] {
        rect m3 [expr {$x1-0.15}] [expr {$ty-0.15}] [expr {$x2+0.15}] [expr {$ty+0.15}]
    }
}

# ---------------------------------------------------------------- ports
# clk, outp and outn rise on Metal4 to the top edge, vdd leaves on the left
# strap at the top, vss on its track along the bottom edge
proc stub {x channel net} {
    global top
    set ty [lindex [tracky $channel $net] end]
    rect m4 [expr {$x-0.1}] [expr {$ty-0.15}] [expr {$x+0.1}] $top
    rect via3 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
    box values [expr {$x-0.1}] [expr {$top-0.2}] [expr {$x+0.1}] $top
    label $net c metal4
    port make
}
stub 0 cA clk
stub -12.35 cA outp
stub 12.35 cA outn

box values -15.95 [expr {$top-0.2}] -15.65 $top
label vdd c metal1
port make
box values -13.75 -0.15 -13.45 0.15
label vss c metal3
port make

# inp and inn each own one track in cB and one in cC, in swapped order, so
# each port is a Metal4 bar over all four tracks, contacted on its own two:
# the two bars are exact mirror images and the core meets them at one height
set bar_low  [expr {[tracky cC inp] - 0.15}]
set bar_high [expr {[tracky cB inp] + 0.15}]
foreach {net x} [list inp -$edge inn $edge] {
    rect m4 [expr {$x-0.1}] $bar_low [expr {$x+0.1}] $bar_high
    foreach channel {cB cC} {
        set ty [tracky $channel $net]
        rect via3 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
    }
    set yc [expr {($bar_low + $bar_high) / 2.0}]
    box values [expr {$x-0.1}] [expr {$yc-0.1}] [expr {$x+0.1}] [expr {$yc+0.1}]
    label $net c metal4
    port make
}

# ---------------------------------------------------------------- labels
# inner nets that the testbenches probe
foreach {channel net} {
    cC din cC dip cB tail cB t1 cB t2 cB clkb cB x1 cB x2 cB lp cB ln
    cB lpb cB lnb cB lpd cB lnd cE ltail cE sp cE sn
} {
    set x [lindex [lsort -real $reach($channel,$net)] 0]
    set ty [lindex [tracky $channel $net] 0]
    box values $x $ty $x $ty
    label $net c metal3
}

select top cell
gds write sar_comparator
quit -noprompt
