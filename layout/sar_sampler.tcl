# ----------------------------------------------------------------------------
# sar_sampler.tcl: Magic layout of the bootstrapped sampler
# ----------------------------------------------------------------------------
# One row of devices stands on a short routing channel, the phase logic on
# the left and the switch with its bootstrap devices on the right, under the
# bootstrap capacitor.  The capacitors fill a band above the row and the two
# resistors a column on the left.  The switch gate and the boosted node do
# not use the channel: gate runs on Metal2 just above the devices and boost
# on Metal3 over it, both only as long as the bootstrap cluster.

drc off
snap internal
units microns
load sar_sampler -force
select top cell
erase

set pitch      0.8
set track_low  0.6
set row_bottom 13.2
set column_a   7.6

# ---------------------------------------------------------------- channel tracks
# Phases that move one way at an edge sit together, so that neighbouring
# tracks do not kick each other past a rail.
set nets {top vs vss vref cbot upper vdda casc track_e track_d sample_rc track_b hold dis gctl}
set track_y [dict create]
set index 0
foreach net $nets {
    dict set track_y $net [expr {$track_low + $index * $pitch}]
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

# Metal4 verticals, kept apart from each other
set metal4 {}
proc metal4_free {x low high} {
    foreach used $::metal4 {
        lassign $used ux ulow uhigh
        if {abs($x - $ux) < 0.45 && $low < $uhigh + 0.3 && $high > $ulow - 0.3} {
            return 0
        }
    }
    return 1
}

# Metal2 drop from (x, y) down to the net's track, with a via to Metal3 there
proc drop_m2 {net x y} {
    set yt [track $net $x]
    rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $y
    rect via2   [expr {$x - 0.1}] [expr {$yt - 0.1}]  [expr {$x + 0.1}] [expr {$yt + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
}

# Metal4 drop from (x, y) down to the net's track, with a via to Metal3 there
proc drop_m4 {net x y} {
    set yt [track $net $x]
    lappend ::metal4 [list $x [expr {$yt - 0.15}] [expr {$y + 0.15}]]
    rect metal4 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via3   [expr {$x - 0.1}] [expr {$yt - 0.1}]  [expr {$x + 0.1}] [expr {$yt + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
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

# ---------------------------------------------------------------- devices
# name type w l drain gate source bulk, in row order.  A terminal on gate or
# boost goes up to the lines over the row; mid joins the two switches.
set mos {
    M16 n 0.5  0.13 track_b   sample_rc vss       vss
    M18 n 0.5  0.13 track_d   track_b   vss       vss
    M20 n 0.5  0.5  hold      track_d   vss       vss
    M22 n 0.5  0.13 track_e   hold      vss       vss
    M24 n 1    0.13 dis       track_d   vss       vss
    M25 n 0.5  0.13 dis       track_e   vss       vss
    M10 n 1    0.13 casc      dis       vss       vss
    M15 p 2    0.13 track_b   sample_rc vref      vref
    M17 p 1    0.13 track_d   track_b   vref      vref
    M19 p 1    0.13 hold      track_d   vref      vref
    M21 p 1    0.13 track_e   hold      vref      vref
    M23 p 0.5  0.13 dis       track_e   vref      vref
    M11 p 0.5  0.13 casc      dis       vref      vref
    M12 n 10   0.13 cbot      hold      vss       vss
    M13 n 0.5  0.13 vs        sample_rc cbot      vss
    M7  n 0.3  0.6  gctl      sample_rc cbot      vss
    M9  n 2    0.13 gate      vref      casc      vss
    M6  n 0.5  0.13 gctl      gate      cbot      vss
    M1  n 3    0.13 vs        gate      mid       vss
    M2  n 3    0.13 mid       gate      top       vss
    M26 n 1    0.13 upper     boost     cbot      vss
    M5  p 4    0.13 gate      gctl      boost     boost
    M4  p 1    0.13 boost     gate      vref      boost
    M8  p 0.3  0.13 gctl      sample_rc vref      vdda
    M14 p 1    0.13 upper     track_b   vs        vdda
}

# devices of the phase logic drop straight down and take their gates on Metal4
set logic {M16 M18 M20 M22 M24 M25 M10 M15 M17 M19 M21 M23 M11}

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

# the lines over the bootstrap cluster
set line_y [expr {$row_bottom + 0.37 + 4.6}]
set gate_x {}
set boost_x {}
set centre [dict create]

set x [expr {$column_a + 1.2}]
set group ""
set group_left 0.0
set group_right 0.0
set group_top 0.0
foreach {name type w l drain gate source bulk} [concat $mos {end x 0 0 - - - -}] {
    # each tap group ends where the device type or bulk net changes
    if {$group ne "$type$bulk"} {
        if {$group ne "" && $group ne "pboost"} {
            tap_strip [string index $group 0] [string range $group 1 end] $group_left $group_right
        }
        if {$group ne ""} {
            # the boost well keeps 2.2 um of p-well from any other n-well
            set x [expr {$x + ("$type$bulk" eq "pboost" ? 1.5 : $group eq "pboost" ? 4.2 : 3.0)}]
        }
        set group "$type$bulk"
        set group_left $x
        set group_top 0.0
    } else {
        set x [expr {$x + ($name ni $logic ? 1.0 : $type eq "n" ? 0.3 : -0.32)}]
    }
    if {$name eq "end"} {
        break
    }
    if {$name eq "M4"} {
        set x [expr {$x - 1.33}]
    }

    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    box 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l nf 1 guard 0 viagate 0
    lassign [place $name $x $row_bottom] cx cy half_x
    dict set centre $name [list $cx $cy]
    set terminal [expr {0.255 + ($l - 0.13) / 2.0}]
    set half_w [expr {$w / 2.0}]
    set pad_top [expr {$cy + $half_w + 0.14}]
    set pad_bottom [expr {$cy - $half_w - 0.14}]

    # source and drain
    foreach net [list $drain $source] side {-1 1} {
        set strip [expr {$cx + $side * $terminal}]
        if {$net eq "gate"} {
            rect metal2 [expr {$strip - 0.1}] [expr {$cy + $half_w - 0.2}] [expr {$strip + 0.1}] [expr {$line_y + 0.15}]
            lappend gate_x $strip
        } elseif {$net eq "boost"} {
            set via [expr {$cy + $half_w - 0.25}]
            rect via2   [expr {$strip - 0.1}]  [expr {$via - 0.1}] [expr {$strip + 0.1}]  [expr {$via + 0.1}]
            rect metal3 [expr {$strip - 0.15}] [expr {$via - 0.15}] [expr {$strip + 0.15}] [expr {$line_y + 0.15}]
            lappend boost_x $strip
        } elseif {$net eq "mid"} {
            continue
        } elseif {$name in $logic} {
            drop_m2 $net $strip [expr {$cy - $half_w + 0.2}]
        } else {
            jog $net $strip $cy [expr {$side * 0.42}]
        }
    }
    if {$w < 0.4} {
        # the narrowest PCells draw source and drain Metal1 under its minimum area
        rect metal1 [expr {$cx - $terminal - 0.45}] [expr {$cy - 0.105}] [expr {$cx - $terminal}] [expr {$cy + 0.105}]
        rect metal1 [expr {$cx + $terminal}] [expr {$cy - 0.105}] [expr {$cx + $terminal + 0.45}] [expr {$cy + 0.105}]
    }

    # gate
    set pad_half [expr {$l > 0.3 ? $l / 2.0 - 0.02 : 0.13}]
    if {$gate eq "gate"} {
        # top pad up on Metal1 to the gate line, lower pad to minimum area
        rect metal1 [expr {$cx - 0.13}] $pad_top [expr {$cx + 0.13}] [expr {$line_y + 0.15}]
        rect via1   [expr {$cx - 0.1}] [expr {$line_y - 0.1}] [expr {$cx + 0.1}] [expr {$line_y + 0.1}]
        rect metal1 [expr {$cx - 0.13}] [expr {$pad_bottom - 0.36}] [expr {$cx + 0.13}] $pad_bottom
        lappend gate_x $cx
    } elseif {$gate eq "boost"} {
        set via [expr {$pad_top + 0.3}]
        rect metal1 [expr {$cx - 0.13}] $pad_top [expr {$cx + 0.13}] [expr {$via + 0.15}]
        rect via1   [expr {$cx - 0.1}]  [expr {$via - 0.1}]  [expr {$cx + 0.1}]  [expr {$via + 0.1}]
        rect metal2 [expr {$cx - 0.15}] [expr {$via - 0.25}] [expr {$cx + 0.15}] [expr {$via + 0.25}]
        rect via2   [expr {$cx - 0.1}]  [expr {$via - 0.1}]  [expr {$cx + 0.1}]  [expr {$via + 0.1}]
        rect metal3 [expr {$cx - 0.15}] [expr {$via - 0.15}] [expr {$cx + 0.15}] [expr {$line_y + 0.15}]
        rect metal1 [expr {$cx - 0.13}] [expr {$pad_bottom - 0.36}] [expr {$cx + 0.13}] $pad_bottom
        lappend boost_x $cx
    } elseif {$name in $logic} {
        # upper pad up through Metal2 to Metal4, then down over the device
        set pad [expr {$pad_top + 0.66}]
        rect metal1 [expr {$cx - $pad_half}] $pad_top [expr {$cx + $pad_half}] [expr {$pad + 0.2}]
        rect via1   [expr {$cx - 0.1}]  [expr {$pad - 0.1}] [expr {$cx + 0.1}] [expr {$pad + 0.1}]
        rect metal2 [expr {$cx - 0.15}] [expr {$pad - 0.25}] [expr {$cx + 0.15}] [expr {$pad + 0.25}]
        stack_m2_m4 $cx $pad
        drop_m4 $gate $cx $pad
        rect metal1 [expr {$cx - $pad_half}] [expr {$pad_bottom - 0.36}] [expr {$cx + $pad_half}] $pad_bottom
    } else {
        # lower pad down on Metal2, upper pad to minimum area
        set via [expr {$pad_bottom - 0.25}]
        rect metal1 [expr {$cx - $pad_half}] [expr {$via - 0.15}] [expr {$cx + $pad_half}] $pad_bottom
        rect via1   [expr {$cx - 0.1}] [expr {$via - 0.1}] [expr {$cx + 0.1}] [expr {$via + 0.1}]
        drop_m2 $gate $cx [expr {$via + 0.15}]
        rect metal1 [expr {$cx - $pad_half}] $pad_top [expr {$cx + $pad_half}] [expr {$pad_top + 0.36}]
    }

    set group_right [expr {$cx + $half_x}]
    set group_top [expr {max($group_top, $cy + $half_w + 1.3)}]
    set x [expr {$cx + $half_x}]
}
set row_right $x

# ---------------------------------------------------------------- boost well
# One n-well rectangle holds M5, M4 and their tap, so that the well that the
# capacitor has to lift stays small.  Magic does not extract it, so its area
# and perimeter are written beside the GDS for the sampler benches.
lassign [dict get $centre M5] m5_x m5_y
lassign [dict get $centre M4] m4_x m4_y
set diffusion_bottom [expr {$row_bottom + 0.37}]
set tap_left  [expr {$m4_x + 0.35}]
set tap_right [expr {$tap_left + 0.36}]
set tap_low   [expr {$diffusion_bottom + 1.75}]
set tap_high  [expr {$diffusion_bottom + 3.0}]
rect nsubdiff $tap_left $tap_low $tap_right $tap_high
rect nsubdiffcont [expr {$tap_left + 0.1}] [expr {$tap_low + 0.1}] [expr {$tap_right - 0.1}] [expr {$tap_high - 0.1}]
rect metal1 [expr {$tap_left + 0.03}] $tap_low [expr {$tap_right - 0.03}] $tap_high
set tap_x [expr {($tap_left + $tap_right) / 2.0}]
set tap_y [expr {($tap_low + $tap_high) / 2.0}]
rect via1   [expr {$tap_x - 0.1}]  [expr {$tap_y - 0.1}]  [expr {$tap_x + 0.1}]  [expr {$tap_y + 0.1}]
rect metal2 [expr {$tap_x - 0.15}] [expr {$tap_y - 0.25}] [expr {$tap_x + 0.15}] [expr {$tap_y + 0.25}]
rect via2   [expr {$tap_x - 0.1}]  [expr {$tap_y - 0.1}]  [expr {$tap_x + 0.1}]  [expr {$tap_y + 0.1}]
rect metal3 [expr {$tap_x - 0.15}] [expr {$tap_y - 0.15}] [expr {$tap_x + 0.15}] [expr {$line_y + 0.15}]
lappend boost_x $tap_x

set well_left   [expr {$m5_x - 0.715}]
set well_right  [expr {$tap_right + 0.24}]
set well_bottom [expr {$diffusion_bottom - 0.31}]
set well_top    [expr {$diffusion_bottom + 4.0 + 0.31}]
rect nwell $well_left $well_bottom $well_right $well_top
set well_width  [expr {$well_right - $well_left}]
set well_height [expr {$well_top - $well_bottom}]

# mid joins M1 and M2 directly
lassign [dict get $centre M1] m1_x m1_y
lassign [dict get $centre M2] m2_x m2_y
rect metal2 [expr {$m1_x + 0.155}] [expr {$m1_y - 0.1}] [expr {$m2_x - 0.155}] [expr {$m1_y + 0.1}]

# ---------------------------------------------------------------- capacitors
# Capacitor with its Metal5 plate's lower left corner at (x, bottom).  The top
# plate leaves on TopMetal1 to a pad below the plate, offset by shift from the
# centre; both plates drop to the channel on Metal4 unless told otherwise.
proc capacitor {name side plus minus x bottom shift} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    lassign [place $name $x $bottom] cx cy half

    # the pad moves along the plate until its drop is clear of other Metal4
    set pad_y [expr {$bottom - 1.3}]
    set limit [expr {$side / 2.0 - 1.02}]
    set pad_x ""
    for {set count 0} {$count < 400} {incr count} {
        set trial [expr {$shift + ($count % 2 ? -1 : 1) * (($count + 1) / 2) * 0.05}]
        if {abs($trial) <= $limit && ($plus eq "" || [metal4_free [expr {$cx + $trial}] 0 $pad_y])} {
            set pad_x [expr {$cx + $trial}]
            break
        }
    }
    if {$pad_x eq ""} {
        error "$name: no free place for the top plate's drop"
    }
    rect metal6 [expr {$pad_x - 0.82}] [expr {$pad_y - 0.85}] [expr {$pad_x + 0.82}] $cy
    rect metal5 [expr {$pad_x - 0.5}]  [expr {$pad_y - 0.5}] [expr {$pad_x + 0.5}]  [expr {$pad_y + 0.5}]
    rect via5   [expr {$pad_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$pad_x + 0.31}] [expr {$pad_y + 0.31}]
    rect via4   [expr {$pad_x - 0.1}]  [expr {$pad_y - 0.1}]  [expr {$pad_x + 0.1}]  [expr {$pad_y + 0.1}]
    if {$plus ne ""} {
        drop_m4 $plus $pad_x $pad_y
    }

    # plate via at the first free place along the lower edge
    set plate_y [expr {$bottom + 0.3}]
    for {set plate_x [expr {$x + 0.3}]} {![metal4_free $plate_x 0 $plate_y]} {set plate_x [expr {$plate_x + 0.6}]} {}
    rect via4 [expr {$plate_x - 0.1}] [expr {$plate_y - 0.1}] [expr {$plate_x + 0.1}] [expr {$plate_y + 0.1}]
    drop_m4 $minus $plate_x $plate_y
    return [list $pad_x $pad_y]
}

# C1 sits over the bootstrap cluster with its top plate's pad on the boost line
set band_bottom [expr {$line_y + 1.3}]
set c1_left [expr {$m5_x - 13.1}]
lassign [capacitor C1 25 "" cbot $c1_left $band_bottom [expr {0.5 * ($m4_x + $m5_x) - $m5_x}]] pad_x pad_y
rect metal4 [expr {$pad_x - 0.15}] [expr {$pad_y - 0.25}] [expr {$pad_x + 0.15}] [expr {$pad_y + 0.25}]
rect via3   [expr {$pad_x - 0.1}]  [expr {$pad_y - 0.1}]  [expr {$pad_x + 0.1}]  [expr {$pad_y + 0.1}]
lappend boost_x $pad_x

# the rest to the left of C1, the small ones stacked in pairs
set c3_left [expr {$c1_left - 1.0 - 15.4}]
capacitor C3 14 vs vss $c3_left $band_bottom 0.0
capacitor C2 5 sample_rc vss $c3_left [expr {$band_bottom + 15.4 + 3.2}] 0.0
set pair_left [expr {$c3_left - 1.0 - 5.2}]
foreach {lower upper} {C4 C5 C6 C7} {
    set lower_net [dict get {C4 casc C6 dis} $lower]
    set upper_net [dict get {C5 track_e C7 hold} $upper]
    capacitor $lower 4 $lower_net vss $pair_left $band_bottom -0.9
    capacitor $upper 4 $upper_net vss $pair_left [expr {$band_bottom + 5.2 + 3.2}] 0.9
    set pair_left [expr {$pair_left - 1.0 - 5.2}]
}

# ---------------------------------------------------------------- gctl load
# C8 slows the fall of gctl at the track edge, so that M5 lifts the gate only
# as dis falls and casc rises.  With its wiring alone gctl fell too early,
# and M9 and M10 drained the gate and the bootstrap capacitor to vss at every
# track edge.
capacitor C8 4 gctl vss [expr {$c3_left + 15.2 - 5.2}] [expr {$band_bottom + 15.4 + 3.2}] 0.9

# ---------------------------------------------------------------- gate and boost lines
set gate_low  [expr {min([tcl::mathfunc::min {*}$gate_x], 1e9) - 0.1}]
set gate_high [expr {[tcl::mathfunc::max {*}$gate_x] + 0.1}]
rect metal2 $gate_low [expr {$line_y - 0.15}] $gate_high [expr {$line_y + 0.15}]
set boost_low  [expr {[tcl::mathfunc::min {*}$boost_x] - 0.15}]
set boost_high [expr {[tcl::mathfunc::max {*}$boost_x] + 0.15}]
rect metal3 $boost_low [expr {$line_y - 0.15}] $boost_high [expr {$line_y + 0.15}]

# ---------------------------------------------------------------- resistors
# name w l plus minus, standing in the left column from the channel up
set resistors {
    R1 1   30.5 vin    vs
    R2 0.5 19   sample sample_rc
}
set x 0.65
set heads [dict create]
foreach {name w l plus minus} $resistors {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    lassign [place $name $x [expr {$row_bottom - 0.8}]] cx cy half_x
    set ring_x [expr {0.89 + ($w - 0.5) / 2.0}]
    set head [expr {$l / 2.0 + 0.24}]

    # the narrow resistor's head pad is under the Metal2 minimum area
    rect metal2 [expr {$cx - 0.18}] [expr {$cy + $head - 0.225}] [expr {$cx + 0.18}] [expr {$cy + $head + 0.225}]
    dict set heads $plus [list $cx [expr {$cy + $head}]]
    drop_m2 $minus $cx [expr {$cy - $head}]

    # body tie from the ring's lower left corner out to a via, then down
    set ring_x [expr {$cx - $ring_x}]
    set ring_y [expr {$cy - $l / 2.0 - 1.07}]
    set via [expr {$ring_x - 0.35}]
    rect metal1 [expr {$ring_x - 0.5}] $ring_y [expr {$ring_x + 0.16}] [expr {$ring_y + 0.16}]
    rect metal1 [expr {$via - 0.15}] [expr {$ring_y - 0.12}] [expr {$via + 0.15}] [expr {$ring_y + 0.28}]
    rect via1   [expr {$via - 0.1}]  [expr {$ring_y - 0.02}] [expr {$via + 0.1}]  [expr {$ring_y + 0.18}]
    drop_m2 vss $via [expr {$ring_y + 0.23}]

    set x [expr {$cx + $half_x + 0.9}]
}

# input and sample pins leave the resistor heads on Metal2 to the left edge
set ports {vin top sample vref vdda vss}
foreach net {vin sample} {
    lassign [dict get $heads $net] hx hy
    rect metal2 0 [expr {$hy - 0.15}] [expr {$hx + 0.18}] [expr {$hy + 0.15}]
    box 0um [expr {$hy - 0.15}]um 0.3um [expr {$hy + 0.15}]um
    label $net w metal2
    port make
}

# ---------------------------------------------------------------- tracks and labels
# Supplies reach the left edge and top the right edge, the others end at
# their last drop.
select top cell
lassign [box values] cell_left cell_bottom cell_right cell_top
foreach net $nets {
    set yt [dict get $track_y $net]
    lassign [dict get $span $net] low high
    set low [expr {$low - 0.3}]
    set high [expr {$high + 0.3}]
    set side c
    if {$net in {vref vdda vss}} {
        set low 0.0
        set side w
    } elseif {$net eq "top"} {
        set high $cell_right
        set side e
    }
    rect metal3 $low [expr {$yt - 0.15}] $high [expr {$yt + 0.15}]
    if {$side eq "e"} {
        box [expr {$high - 0.3}]um [expr {$yt - 0.15}]um ${high}um [expr {$yt + 0.15}]um
    } else {
        box ${low}um [expr {$yt - 0.15}]um [expr {$low + 0.3}]um [expr {$yt + 0.15}]um
    }
    label $net $side metal3
    if {$net in $ports} {
        port make
    }
}

# ---------------------------------------------------------------- write
select top cell
gds write sar_sampler

set handle [open sar_sampler_well.spice w]
puts $handle "* sar_sampler_well.spice: boost n-well of sar_sampler, written by layout/sar_sampler.tcl"
puts $handle [format ".param boost_well_area = %.4f" [expr {$well_width * $well_height}]]
puts $handle [format ".param boost_well_perimeter = %.4f" [expr {2.0 * ($well_width + $well_height)}]]
close $handle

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
