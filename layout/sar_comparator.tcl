# ----------------------------------------------------------------------------
# sar_comparator.tcl: Magic layout of the double-tail comparator
# ----------------------------------------------------------------------------
# Every device is a kit PCell without guard ring or vias.  Sources and drains
# drop on Metal2 to Metal3 tracks in the channel below their row, gates rise on
# Metal4 to the channel above, so the two never cross on one layer.  Nets that
# appear in more than one channel are joined by vertical Metal4 lines.  The
# core is mirrored about x = 16, because a fraction of a femtofarad between the
# two halves of din, dip, lp or ln shows as a systematic offset.

drc off
snap internal
units microns
cellname create sar_comparator
load sar_comparator

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# ---------------------------------------------------------------- floorplan
# channel bases (track 0) and track pitch
array set base {c0 61.4 c1 44.5 c2 34.4 c3 17.9 c4 0.0}
set pitch 0.8

# Track index of each net in each channel, 0 being the lowest.  Partner nets
# whose spans do not overlap share a track.  Where they overlap, the order in
# one channel is reversed in another, so that each side sees the same
# neighbours and via depths in all.
array set track {
    c0,lp 0     c0,ln 1     c0,lpb 2    c0,lnb 2    c0,lpd 3    c0,lnd 3
    c0,outp 4   c0,outn 5   c0,clk 6    c0,clkb 7
    c1,inp 0    c1,inn 1    c1,vdd 2    c1,tail 3   c1,clkb 4   c1,t1 5
    c1,t2 6     c1,outp 7   c1,outn 7   c1,lpd 8    c1,lnd 8    c1,lpb 9
    c1,lnb 9    c1,x1 10    c1,x2 10    c1,lp 11    c1,ln 11
    c2,inp 0    c2,vdd 1    c2,din 2    c2,tail 3   c2,dip 4    c2,vss 5
    c2,inn 6
    c3,ln 0     c3,lp 1     c3,lpb 2    c3,lnb 2    c3,lpd 3    c3,lnd 3
    c3,outn 4   c3,outp 5   c3,clk 6    c3,clkb 7   c3,vss 8    c3,dip 9
    c3,tail 10  c3,din 11   c3,vdd 12
    c4,vss 0    c4,clkb 1   c4,ltail 2  c4,din 3    c4,dip 3    c4,x1 4
    c4,x2 4     c4,lp 5     c4,ln 5     c4,lpb 6    c4,lnb 6    c4,lpd 7
    c4,lnd 7    c4,outp 8   c4,outn 8   c4,sp 9     c4,sn 9
}

proc tracky {channel net} {
    global base track pitch
    return [expr {$base($channel) + $pitch * $track($channel,$net)}]
}

# every x where a track is contacted, for its extent
proc touch {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

# ---------------------------------------------------------------- connections
# Vias sit clear of the PCells' own contacts, which Magic would otherwise
# merge into stacked contacts with odd cuts.

# source, drain or tap whose Metal1 ends at y, down to its track
proc down {x y channel net} {
    set ty [tracky $channel $net]
    set yv [expr {$y - 0.3}]
    rect m1   [expr {$x-0.13}] [expr {$yv-0.15}] [expr {$x+0.13}] [expr {$y+0.05}]
    rect m2   [expr {$x-0.1}]  [expr {$ty-0.15}] [expr {$x+0.1}]  [expr {$yv+0.15}]
    rect via1 [expr {$x-0.1}]  [expr {$yv-0.1}]  [expr {$x+0.1}]  [expr {$yv+0.1}]
    rect via2 [expr {$x-0.1}]  [expr {$ty-0.1}]  [expr {$x+0.1}]  [expr {$ty+0.1}]
    touch $channel $net $x
}

# gate contact with its lower edge at y up to its track
proc up {x y channel net} {
    set ty [tracky $channel $net]
    rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] [expr {$y+0.7}]
    foreach layer {m2 m3} {
        rect $layer [expr {$x-0.15}] [expr {$y+0.35}] [expr {$x+0.15}] [expr {$y+0.85}]
    }
    rect m4 [expr {$x-0.1}] [expr {$y+0.35}] [expr {$x+0.1}] [expr {$ty+0.15}]
    foreach via {via1 via2 via3} {
        rect $via [expr {$x-0.1}] [expr {$y+0.4}] [expr {$x+0.1}] [expr {$y+0.6}]
    }
    rect via3 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
    touch $channel $net $x
}

# Metal4 line joining one net's tracks in several channels
proc link {x net channels} {
    set ys {}
    foreach channel $channels {
        set ty [tracky $channel $net]
        lappend ys $ty
        rect via3 [expr {$x-0.1}] [expr {$ty-0.1}] [expr {$x+0.1}] [expr {$ty+0.1}]
        touch $channel $net $x
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x-0.1}] [expr {[lindex $ys 0]-0.15}] [expr {$x+0.1}] [expr {[lindex $ys end]+0.15}]
}

# ---------------------------------------------------------------- devices
# Terminal positions follow the PCell: source and drain strips at l/2 + 0.19
# from the centre, strip ends and gate pad from the width.  Below 0.4 um the
# PCell's own gate pad sits 0.16 um from the strips (M1.b), so those devices
# get a gate contact drawn here, 0.3 um above the diffusion.
proc device {name type w l x y flip drain gate source above below {fingers 1}} {
    set narrow [expr {$w < 0.4}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $fingers guard 0 \
        topc [expr {!$narrow}] botc 0 viasrc 0 viadrn 0 viagate 0]
    load sar_comparator
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    if {$flip} { sideways }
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
        # drains outside, source in the middle, both gate pads joined
        set pitch2 [expr {$l + 0.38}]
        down [expr {$x - $pitch2}] $ys $below $drain
        down $x $ys $below $source
        down [expr {$x + $pitch2}] $ys $below $drain
        rect m1 [expr {$x-$pitch2/2.0-0.13}] $yg [expr {$x+$pitch2/2.0+0.13}] [expr {$yg+0.21}]
    } else {
        set offset [expr {$l/2.0 + 0.19}]
        if {$flip} { set offset [expr {-$offset}] }
        down [expr {$x - $offset}] $ys $below $drain
        down [expr {$x + $offset}] $ys $below $source
    }
    up $x $yg $above $gate
}

# ---------------------------------------------------------------- PMOS row
# Latch, buffers and SR latch are mirrored about x = 16, as are the NMOS row
# and the input pair, so that lp, ln, din and dip see equal wiring.
set y 59.6
foreach {name w l x flip drain gate source} {
    MH1  1   0.13  1  0 t2   lpb  t1
    MSR2 0.5 0.13  3  0 outp outn vdd
    MSR1 0.5 0.13  5  0 outp lpd  vdd
    MB3  0.5 0.13  7  0 lpd  lpb  vdd
    MB1  0.3 0.13  9  0 lpb  lp   vdd
    MS3  0.5 0.13 11  0 x1   clk  vdd
    MS1  0.5 0.13 13  0 lp   clk  vdd
    MP1  1   0.3  15  0 lp   ln   vdd
    MP2  1   0.3  17  1 ln   lp   vdd
    MS2  0.5 0.13 19  1 ln   clk  vdd
    MS4  0.5 0.13 21  1 x2   clk  vdd
    MB5  0.3 0.13 23  1 lnb  ln   vdd
    MB7  0.5 0.13 25  1 lnd  lnb  vdd
    MSR5 0.5 0.13 27  1 outn lnd  vdd
    MSR6 0.5 0.13 29  1 outn outp vdd
    MH2  1   0.13 31  1 tail lnb  t2
    MT   1   2    34.5 0 t1  clkb vdd
    MC1  1   0.13 38  0 clkb clk  vdd
} {
    device $name pmos $w $l $x $y $flip $drain $gate $source c0 c1
}

# ---------------------------------------------------------------- NMOS row
set y 15.6
foreach {name w l x flip drain gate source} {
    MSR4 0.5  0.13  2  0 sp    outn vss
    MSR3 0.5  0.13  4  0 outp  lpd  sp
    MB4  0.3  0.13  6  0 lpd   lpb  vss
    MB2  0.15 0.13  8  0 lpb   lp   vss
    MR2  0.3  0.13 10  0 dip   clkb vss
    MI1  2    0.5  12  0 x1    dip  ltail
    MN1  1    0.3  14  0 lp    ln   x1
    MT2  1    0.13 16  0 ltail clk  vss
    MN2  1    0.3  18  1 ln    lp   x2
    MI2  2    0.5  20  1 x2    din  ltail
    MR1  0.3  0.13 22  1 din   clkb vss
    MB6  0.15 0.13 24  1 lnb   ln   vss
    MB8  0.3  0.13 26  1 lnd   lnb  vss
    MSR7 0.5  0.13 28  1 outn  lnd  sn
    MSR8 0.5  0.13 30  1 sn    outp vss
    MC2  0.5  0.13 32  0 clkb  clk  vss
} {
    # MT2 (2 um) is drawn as two 1 um fingers around one source, so that
    # ltail meets the latch halves alike
    set fingers [expr {$name eq "MT2" ? 2 : 1}]
    device $name nmos $w $l $x $y $flip $drain $gate $source c3 c4 $fingers
}

# ---------------------------------------------------------------- input pair
# M1 (A) and M2 (B) as four 2-finger units each, cross-coupled over two rows
# with a dummy at each end: D A B B A D over D B A A B D.  Each unit's drains
# sit outside, its source in the middle.
proc unit {name x y net drain gate above below} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3 l 1 nf 2 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0]
    load sar_comparator
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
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

foreach {row y above below pattern} {
    a 41.7 c1 c2 {dummy A B B A dummy}
    b 31.6 c2 c3 {dummy B A A B dummy}
} {
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {16.0 + ($k - 2.5) * 3.8}]
        set side [lindex $pattern $k]
        switch $side {
            A     { unit M1_$row$k $x $y A din inp $above $below }
            B     { unit M2_$row$k $x $y B dip inn $above $below }
            dummy { unit MD_$row$k $x $y dummy - - $above $below }
        }
    }
}

# ---------------------------------------------------------------- taps and well
proc ntap {x1 x2 y} {
    rect nsd [expr {$x1}] [expr {$y-0.2}] [expr {$x2}] [expr {$y+0.2}]
    rect nsc [expr {$x1+0.1}] [expr {$y-0.1}] [expr {$x2-0.1}] [expr {$y+0.1}]
}
proc ptap {x1 x2 y} {
    rect psd [expr {$x1}] [expr {$y-0.2}] [expr {$x2}] [expr {$y+0.2}]
    rect psc [expr {$x1+0.1}] [expr {$y-0.1}] [expr {$x2-0.1}] [expr {$y+0.1}]
}

ntap -1.5 41.8 58.3
down -1.2 58.2 c1 vdd
down 41.5 58.2 c1 vdd
ntap 3.8 28.2 39.4
down 4.1 39.3 c2 vdd
down 27.9 39.3 c2 vdd
ntap 3.8 28.2 29.3
down 4.1 29.2 c3 vdd
down 27.9 29.2 c3 vdd
ptap -1.5 41.8 13.8
down -1.2 13.7 c4 vss
down 41.5 13.7 c4 vss

rect nwell -2.3 28.7 42.6 61.2

# ---------------------------------------------------------------- preamplifier loads
# CD2 (dip) and CD1 (din) sit below the NMOS channel, mirrored about x = 16.
# Each top plate reaches the Metal4 line of its net through an island on
# Metal5, and each bottom plate reaches vss through a tab.
proc load_cap {name xc side} {
    set yc -5.0
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 5.7 l 5.7]
    load sar_comparator
    box values $xc $yc $xc $yc
    getcell $cell child 0 0
    identify $name
    foreach {layer a b y1 y2} {
        m6   2.0  6.6  -0.9  0.9   m5   4.5  6.4  -0.45 0.45
        via5 4.69 5.31 -0.31 0.31  m4   5.3  5.7  -0.2  0.2
        via4 5.4  5.6  -0.1  0.1
        m5  -2.5 -1.5   3.0  5.3   m4  -2.2 -1.8   4.8  5.2
        via4 -2.1 -1.9  4.9  5.1   via3 -2.1 -1.9  4.9  5.1
    } {
        set x1 [expr {$xc + $side*$a}]
        set x2 [expr {$xc + $side*$b}]
        rect $layer [expr {min($x1,$x2)}] [expr {$yc+$y1}] [expr {max($x1,$x2)}] [expr {$yc+$y2}]
    }
    touch c4 vss [expr {$xc - $side*2.0}]
}
load_cap CD2 6.5 1
load_cap CD1 25.5 -1

# ---------------------------------------------------------------- links
# The two sides of the input pair, the latch, its buffers and the SR latch are
# joined across the rows on Metal4 at places mirrored about x = 16.  Common
# nets take the left margin, 1.4 um apart.
foreach {x net channels} {
    20.0 din  {c2 c3 c4}      12.0 dip  {c2 c3 c4}
    13.0 x1   {c1 c4}         19.0 x2   {c1 c4}
    15.5 lp   {c0 c1 c3 c4}   16.5 ln   {c0 c1 c3 c4}
    7.5  lpb  {c0 c1 c3 c4}   24.5 lnb  {c0 c1 c3 c4}
    6.5  lpd  {c0 c1 c3 c4}   25.5 lnd  {c0 c1 c3 c4}
    5.5  outp {c0 c1 c3 c4}   26.5 outn {c0 c1 c3 c4}
} {
    link $x $net $channels
}
rect m4 19.9 -5.2 20.1 [tracky c4 din]
rect m4 11.9 -5.2 12.1 [tracky c4 dip]

set x -3.0
foreach {net channels} {
    clk  {c0 c3}          clkb {c0 c1 c3 c4}    tail {c1 c2 c3}
    inp  {c1 c2}          inn  {c1 c2}          vdd  {c1 c2 c3}
    vss  {c2 c3 c4}
} {
    link $x $net $channels
    set x [expr {$x - 2 * $pitch + 0.2}]
}

# vss in the two channels of the input pair only shields din and dip
touch c2 vss 24.0
touch c3 vss 24.0

# ---------------------------------------------------------------- tracks
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs [lsort -real $reach($key)]
    set ty [tracky $channel $net]
    rect m3 [expr {[lindex $xs 0]-0.15}] [expr {$ty-0.15}] [expr {[lindex $xs end]+0.15}] [expr {$ty+0.15}]
}

# ---------------------------------------------------------------- labels
# ports, then the inner nets that the testbenches probe
proc name_track {channel net port} {
    global reach
    set x [expr {[lindex [lsort -real $reach($channel,$net)] 0] - 0.13}]
    set ty [tracky $channel $net]
    box values $x $ty $x $ty
    label $net c metal3
    if {$port} { port make }
}
foreach {channel net} {c2 inp c2 inn c0 clk c0 outp c0 outn c2 vdd c4 vss} {
    name_track $channel $net 1
}
foreach {channel net} {
    c2 din c2 dip c2 tail c1 t1 c1 t2 c1 clkb c1 x1 c1 x2 c1 lp c1 ln
    c1 lpb c1 lnb c1 lpd c1 lnd c4 ltail c4 sp c4 sn
} {
    name_track $channel $net 0
}

select top cell
gds write sar_comparator
quit -noprompt
