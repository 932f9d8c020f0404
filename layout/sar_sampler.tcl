# ----------------------------------------------------------------------------
# sar_sampler.tcl: Magic layout of the bootstrapped sampler
# ----------------------------------------------------------------------------
# Devices stand in one row above a routing channel in which each net has its
# own Metal3 track.  Sources, drains and taps drop to it on Metal2, gates and
# capacitor plates on Metal4.

drc off
snap internal
units microns
load sar_sampler -force
select top cell
erase

set pitch      1.2
set track_top -1.2
set row_bottom 0.6

# ---------------------------------------------------------------- channel tracks
# Phases that move one way at an edge sit together, with vin between the
# two groups, so that neighbouring tracks do not kick each other past a rail.
set nets {top mid vs vss gate vref boost cbot upper vdda casc track_e track_d sample_rc
          sample vin track_b hold dis gctl}
set track_y [dict create]
set index 0
foreach net $nets {
    dict set track_y $net [expr {$track_top - $index * $pitch}]
    incr index
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# every drop widens its net's track span
set span [dict create]
proc track {net x} {
    if {[dict exists $::span $net]} {
        lassign [dict get $::span $net] low high
        dict set ::span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::span $net [list $x $x]
    }
    return [dict get $::track_y $net]
}

# Metal2 drop from (x, y) to the net's track, with a via to Metal3 there
proc drop_m2 {net x y} {
    set yt [track $net $x]
    rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $y
    rect via2   [expr {$x - 0.1}] [expr {$yt - 0.1}]  [expr {$x + 0.1}] [expr {$yt + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
}

# Metal4 drop from (x, y) to the net's track, with a via to Metal3 there
proc drop_m4 {net x y} {
    set yt [track $net $x]
    rect metal4 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via3   [expr {$x - 0.1}] [expr {$yt - 0.1}]  [expr {$x + 0.1}] [expr {$yt + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
    rect metal4 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
}

# Metal1 stub from a ring's lower left corner (x, y) out to a via, then down
proc tie {net x y} {
    set via [expr {$x - 0.35}]
    rect metal1 [expr {$x - 0.5}] $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal1 [expr {$via - 0.15}] [expr {$y - 0.12}] [expr {$via + 0.15}] [expr {$y + 0.28}]
    rect via1   [expr {$via - 0.1}]  [expr {$y - 0.02}] [expr {$via + 0.1}]  [expr {$y + 0.18}]
    drop_m2 $net $via [expr {$y + 0.23}]
}

# Metal2 jog from a source or drain strip at (x, y) to a drop at x + dx
proc jog {net x y dx} {
    set drop [expr {$x + $dx}]
    rect metal2 [expr {min($x, $drop) - 0.1}] [expr {$y - 0.1}] [expr {max($x, $drop) + 0.1}] [expr {$y + 0.1}]
    drop_m2 $net $drop $y
}

# Metal2 pad at (x, y) up to Metal4
proc stack_m2_m4 {x y} {
    rect metal2 [expr {$x - 0.1}]  [expr {$y - 0.15}] [expr {$x + 0.1}]  [expr {$y + 0.15}]
    rect via2   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.1}]  [expr {$y - 0.15}] [expr {$x + 0.1}]  [expr {$y + 0.15}]
}

# Move a generated cell so its bounding box starts at (x, bottom); the kit's
# PCells are centred on their origin, so the box centre is the device centre
proc place {name x bottom} {
    select cell $name
    move to ${x}um ${bottom}um
    lassign [box values] llx lly urx ury
    select clear
    return [list [expr {($llx + $urx) / 2.0}] [expr {($lly + $ury) / 2.0}] [expr {($urx - $llx) / 2.0}]]
}

# Capacitor with its bounding box at x.  The top plate leaves on TopMetal1 to
# a pad below the bottom plate, and both plates drop to the channel on Metal4.
proc capacitor {name side plus minus x} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    set bottom [expr {$::row_bottom + 2.2}]
    lassign [place $name $x $bottom] cx cy half

    set pad_y [expr {$::row_bottom + 0.9}]
    rect metal6 [expr {$cx - 0.82}] [expr {$pad_y - 0.85}] [expr {$cx + 0.82}] $cy
    rect metal5 [expr {$cx - 0.5}]  [expr {$pad_y - 0.5}] [expr {$cx + 0.5}]  [expr {$pad_y + 0.5}]
    rect via5   [expr {$cx - 0.31}] [expr {$pad_y - 0.31}] [expr {$cx + 0.31}] [expr {$pad_y + 0.31}]
    rect via4   [expr {$cx - 0.1}]  [expr {$pad_y - 0.1}]  [expr {$cx + 0.1}]  [expr {$pad_y + 0.1}]
    drop_m4 $plus $cx $pad_y

    set plate_x [expr {$cx - $half + 0.3}]
    set plate_y [expr {$bottom + 0.3}]
    rect via4 [expr {$plate_x - 0.1}] [expr {$plate_y - 0.1}] [expr {$plate_x + 0.1}] [expr {$plate_y + 0.1}]
    drop_m4 $minus $plate_x $plate_y
    return [expr {$cx + $half + 2.0}]
}

# ---------------------------------------------------------------- edge loads
# The edge-load capacitors sit left of the logic that they load.
set x 0.0
foreach {name side plus minus} {
    C4 4 casc    vss
    C5 4 track_e vss
    C6 4 dis     vss
    C7 4 hold    vss
} {
    set x [capacitor $name $side $plus $minus $x]
}

# ---------------------------------------------------------------- devices
# name type w l drain gate source bulk
set mos {
    M1  n 3    0.13 vs        gate      mid       vss
    M2  n 3    0.13 mid       gate      top       vss
    M9  n 2    0.13 gate      vref      casc      vss
    M10 n 1    0.13 casc      dis       vss       vss
    M6  n 0.5  0.13 gctl      gate      cbot      vss
    M7  n 0.3  0.6  gctl      sample_rc cbot      vss
    M12 n 10   0.13 cbot      hold      vss       vss
    M13 n 0.5  0.13 vs        sample_rc cbot      vss
    M26 n 1    0.13 upper     boost     cbot      vss
    M16 n 0.5  0.13 track_b   sample_rc vss       vss
    M18 n 0.5  0.13 track_d   track_b   vss       vss
    M20 n 0.5  0.5  hold      track_d   vss       vss
    M22 n 0.5  0.13 track_e   hold      vss       vss
    M24 n 1    0.13 dis       track_d   vss       vss
    M25 n 0.5  0.13 dis       track_e   vss       vss
    M11 p 0.5  0.13 casc      dis       vref      vref
    M15 p 2    0.13 track_b   sample_rc vref      vref
    M17 p 1    0.13 track_d   track_b   vref      vref
    M19 p 1    0.13 hold      track_d   vref      vref
    M21 p 1    0.13 track_e   hold      vref      vref
    M23 p 0.5  0.13 dis       track_e   vref      vref
    M4  p 1    0.13 boost     gate      vref      boost
    M5  p 4    0.13 gate      gctl      boost     boost
    M8  p 0.3  0.13 gctl      sample_rc vref      vdda
    M14 p 1    0.13 upper     track_b   vs        vdda
}

# Substrate or well tap strip under a group of devices, with its own drop.
# A PMOS group also gets one n-well over the devices and the strip.
proc tap_strip {type net left right} {
    set top [expr {$::row_bottom - 0.4}]
    set bottom [expr {$top - 0.4}]
    set diffusion [expr {$type eq "n" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$type eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    set left [expr {$left - 1.2}]
    if {$type eq "p"} {
        rect nwell [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] $::group_top
    }
    rect $diffusion [expr {$left - 0.1}] $bottom [expr {$right + 0.1}] $top
    rect $contact $left [expr {$bottom + 0.05}] $right [expr {$top - 0.05}]
    rect metal1 $left [expr {$bottom + 0.05}] $right [expr {$top - 0.05}]
    set via [expr {$left + 0.2}]
    set mid [expr {($bottom + $top) / 2.0}]
    rect via1 [expr {$via - 0.1}] [expr {$mid - 0.1}] [expr {$via + 0.1}] [expr {$mid + 0.1}]
    drop_m2 $net $via [expr {$mid + 0.15}]
}

set x [expr {$x + 1.0}]
set group ""
set group_left 0.0
set group_right 0.0
set group_top 0.0
foreach {name type w l drain gate source bulk} [concat $mos {end x 0 0 - - - -}] {
    # each tap group ends where the device type or bulk net changes
    if {$group ne "$type$bulk"} {
        if {$group ne ""} {
            tap_strip [string index $group 0] [string range $group 1 end] $group_left $group_right
            set x [expr {$x + 4.0}]
        }
        set group "$type$bulk"
        set group_left $x
        set group_top 0.0
    } else {
        set x [expr {$x + 1.0}]
    }
    if {$name eq "end"} {
        break
    }

    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    box 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l nf 1 guard 0 viagate 0
    lassign [place $name $x $row_bottom] cx cy half_x
    set terminal [expr {0.255 + ($l - 0.13) / 2.0}]
    set half_w [expr {$w / 2.0}]

    # drain and source leave their strips sideways, then drop
    jog $drain  [expr {$cx - $terminal}] $cy -0.42
    jog $source [expr {$cx + $terminal}] $cy 0.42
    if {$w < 0.4} {
        # the narrowest PCells draw source and drain Metal1 under its minimum area
        rect metal1 [expr {$cx - $terminal - 0.45}] [expr {$cy - 0.105}] [expr {$cx - $terminal}] [expr {$cy + 0.105}]
        rect metal1 [expr {$cx + $terminal}] [expr {$cy - 0.105}] [expr {$cx + $terminal + 0.45}] [expr {$cy + 0.105}]
    }

    # lower gate pad lengthened to the Metal1 minimum area
    rect metal1 [expr {$cx - 0.13}] [expr {$cy - $half_w - 0.5}] [expr {$cx + 0.13}] [expr {$cy - $half_w - 0.14}]

    # upper gate pad up through Metal2 to Metal4, then down to the channel
    set pad [expr {$cy + $half_w + 0.8}]
    rect metal1 [expr {$cx - 0.13}] [expr {$cy + $half_w + 0.14}] [expr {$cx + 0.13}] [expr {$cy + $half_w + 1.0}]
    rect via1   [expr {$cx - 0.1}]  [expr {$pad - 0.1}] [expr {$cx + 0.1}] [expr {$pad + 0.1}]
    rect metal2 [expr {$cx - 0.15}] [expr {$pad - 0.25}] [expr {$cx + 0.15}] [expr {$pad + 0.25}]
    stack_m2_m4 $cx $pad
    drop_m4 $gate $cx $pad

    set group_right [expr {$cx + $half_x}]
    set group_top [expr {max($group_top, $cy + $half_w + 1.3)}]
    set x [expr {$cx + $half_x}]
}

# ---------------------------------------------------------------- resistors
# name w l plus minus
set resistors {
    R1 1   30.5 vin    vs
    R2 0.5 19   sample sample_rc
}
set x [expr {$x + 2.0}]
foreach {name w l plus minus} $resistors {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    lassign [place $name $x $row_bottom] cx cy half_x
    set ring_x [expr {0.89 + ($w - 0.5) / 2.0}]
    set head [expr {$l / 2.0 + 0.24}]

    # the narrow resistor's head pad is under the Metal2 minimum area
    rect metal2 [expr {$cx - 0.18}] [expr {$cy + $head - 0.225}] [expr {$cx + 0.18}] [expr {$cy + $head + 0.225}]
    stack_m2_m4 $cx [expr {$cy + $head}]
    drop_m4 $plus $cx [expr {$cy + $head}]
    drop_m2 $minus $cx [expr {$cy - $head}]
    tie vss [expr {$cx - $ring_x}] [expr {$cy - $l / 2.0 - 1.07}]

    set x [expr {$cx + $half_x + 1.0}]
}

# ---------------------------------------------------------------- capacitors
foreach {name side plus minus} {
    C1 25 boost     cbot
    C3 14 vs        vss
    C2 5  sample_rc vss
} {
    set x [capacitor $name $side $plus $minus $x]
}

# ---------------------------------------------------------------- tracks and labels
set ports {vin top sample vref vdda vss}
foreach net $nets {
    set yt [dict get $track_y $net]
    lassign [dict get $span $net] low high
    rect metal3 [expr {$low - 0.5}] [expr {$yt - 0.15}] [expr {$high + 0.5}] [expr {$yt + 0.15}]
    box ${low}um [expr {$yt - 0.15}]um ${low}um [expr {$yt + 0.15}]um
    label $net c metal3
    if {$net in $ports} {
        port make
    }
}

# ---------------------------------------------------------------- write
select top cell
gds write sar_sampler

# Magic writes rppd without EXTBlock (111/0), so it is added here over the
# poly of each resistor, grown by 0.18 um as the kit's own rule does.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        box = db.Region(cell.shapes(poly)).bbox()
        cell.shapes(extblock).insert(box.enlarged(grow, grow))
layout.write(sys.argv[1])
}
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python -c $extblock sar_sampler.gds
quit -noprompt
