# Lahtik layout: Magic Tcl script that draws the leaves from the kit's device generators, and the
# whole lahtik_osc from the leaves.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/lahtik_layout.tcl   (from the project's root; `make layout`)
# Writes build/layout/CELL.mag and CELL.gds for each drawn leaf (lahtik_cap, lahtik_steer,
# lahtik_buf, lahtik_bias, lahtik_vccs, lahtik_cmst) and for lahtik_osc, which loads the leaves'
# cells (draw_osc, at the end); LAHTIK_LEAVES="..." draws only those named. Nothing here is
# committed output. lahtik_buf is drawn by the scheme below; the other leaves by its
# generalisation, `band` (further down), which places devices by their centres in an upper and a
# lower row.
#
# Scheme of a leaf: every device comes from sky130::*_draw (magic::gencell) with its own guard ring
# (n-tap ring in the n-well of a PMOS, p-tap ring of an NMOS; rings of neighbours abut and merge).
# PMOS in a top row, gate contact at its bottom; NMOS in a bottom row, gate contact at its top;
# between the rows two channels of horizontal metal3 tracks, one a net: the upper one for the PMOS
# row, the lower one for the NMOS row. Each terminal's metal1 pad gets a via1 and a metal2 line
# straight down (PMOS) or up (NMOS) to its net's track in its own channel, with a via2 there, so the
# lines of the two rows never meet. A net on both rows joins its two tracks by a metal2 jumper past
# the right end of the rows. Each ring gets metal1 on its channel side (the generator's via option)
# tied the same way, at its left corner, to the vdd or vss track. Columns stand 0.6 um apart, so
# rings of different heights never overlap (their contacts would not line up: licon.2); one n-well
# rectangle over the PMOS row joins the rows' wells. Ports are labelled on the upper
# channel's metal3 tracks at the left end.
# Units: microns (um suffix); the kit's internal grid is 5 nm.

# --- lahtik_cap's counts and sizes -----------------------------------------------------
# They follow spice/lahtik_cap.spice: change C0 here (one number) and the array, its plan and its
# dummies follow.
set cap_c0   112       ;# C0 cells (switch gate at vdd, no tie)
set cap_bits 6         ;# trim bits: groups of 1, 2, 4 ... 2^(bits-1) unit cells
set cap_rows 9         ;# rows of the active array (odd: the bit-0 cell sits at the centre)
set cap_wl   {3 1}     ;# pfet_01v8_lvt gate capacitor W L
set sw_wl    {0.42 1}  ;# nfet_01v8 switch W L
set tie_wl   {0.42 1}  ;# pfet_01v8_hvt tie W L (units only; a tied-off dummy in every other cell)

set out [file normalize build/layout]
# the folder is this script's alone: every run draws its leaves from nothing
file mkdir $out
cd $out
foreach leaf {lahtik_cap lahtik_steer lahtik_buf lahtik_bias lahtik_vccs lahtik_cmst lahtik_osc} {
    if {![info exists ::env(LAHTIK_LEAVES)] || [string trim $::env(LAHTIK_LEAVES)] eq "" || $leaf in $::env(LAHTIK_LEAVES)} {
        file delete -force $leaf.mag $leaf.gds
    }
}
snap internal

# --- drawing helpers -----------------------------------------------------------------------
proc um {x} { return [format %.3fum $x] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# via1 (0.26 contact area) with metal1 and metal2 pads of 0.32 around it (via.4a, via.5a)
proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 (0.28 contact area), metal2 0.38 long along the vertical line only (via2.4a: 0.085 in one
# direction) and a metal3 pad 0.36 as wide as a track (met3.4)
proc via2 {x y} {
    # every via2 stands on a track: its x marks how far the track must reach (and, for the net
    # being wired (::tnet), how far that net's part of a shared slot must reach)
    lappend ::trackuse([format %.3f $y]) $x
    if {[info exists ::tnet]} { lappend ::trackuse_n([format %.3f $y],$::tnet) $x }
    rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# --- devices -------------------------------------------------------------------------------
# Offsets of the generator's pads for one finger (read off its cells): a pad's centre is x_sd =
# L/2 + 0.145 either side of the gate; the diffusion's centre sits dy away from the device's origin
# on the side opposite the gate contact, whose pad centre is goff beyond the diffusion's edge.
array set dev_dy   {n 0.155 p 0.18}
array set dev_goff {n 0.275 p 0.32}
# dev NAME TYPE POLARITY W L X Y SIDE: places a device with its bounding box's lower left at
# (X, Y); SIDE is the gate contact's side (top or bottom). Records the centres of its pads in
# ::pad(NAME,s|d|g) and its box in ::devbox(NAME).
proc dev {name type pol w l x y side} {
    global pad devbox dev_dy dev_goff
    box [um $x] [um $y] [um $x] [um $y]
    if {$side eq "top"} { set tc 1; set bc 0; set gt 0; set gb 100 } else { set tc 0; set bc 1; set gt 100; set gb 0 }
    # ring metal on the channel side only, the side of the gate contact (bottom for a top-row
    # device, top for a bottom-row one)
    if {$side eq "bottom"} { set vt 0; set vb 100 } else { set vt 100; set vb 0 }
    # a device listed in ::ring_both gets ring metal on both sides (its pads tie to the far side)
    if {[info exists ::ring_both] && $name in $::ring_both} { set vt 100; set vb 100 }
    # the generator runs once for each kind of device; further copies are instances of its cell
    # (getcell places them as the generator does)
    # ::dev_nf(NAME): fingers on one diffusion (a native series stack), 1 by default
    set nf [expr {[info exists ::dev_nf($name)] ? $::dev_nf($name) : 1}]
    set key [list $type $w $l $nf $tc $bc $vt $vb]
    if {[info exists ::gencache($key)]} {
        getcell $::gencache($key)
        identify $name
    } else {
        magic::gencell sky130::$type $name w $w l $l nf $nf m 1 guard 1 topc $tc botc $bc \
            viagt $vt viagb $vb viagl 0 viagr 0 full_metal 1
        set ::gencache($key) [instance list celldef $name]
    }
    set cd [instance list celldef $name]
    set bb [cellname list property $cd FIXED_BBOX]
    set ox [expr {$x - [lindex $bb 0]*0.005}]
    set oy [expr {$y - [lindex $bb 1]*0.005}]
    set devbox($name) [list $x $y [expr {$ox + [lindex $bb 2]*0.005}] [expr {$oy + [lindex $bb 3]*0.005}]]
    set xsd [expr {$l/2.0 + 0.145}]
    set dy $dev_dy($pol)
    if {$side eq "top"} {
        set yd [expr {$oy - $dy}]
        set yg [expr {$yd + $w/2.0 + $dev_goff($pol)}]
    } else {
        set yd [expr {$oy + $dy}]
        set yg [expr {$yd - $w/2.0 - $dev_goff($pol)}]
    }
    set pad($name,s) [list [expr {$ox - $xsd}] $yd]
    set pad($name,d) [list [expr {$ox + $xsd}] $yd]
    set pad($name,g) [list $ox $yg]
    if {$nf > 1} {
        # a stack of NF fingers at a pitch of L + 0.29 um: pad k (0..NF) at (k - NF/2) pitches
        # from the origin, finger j (1..NF) between pads j-1 and j. The end fingers are dummies
        # (`nat_ends`): s and d are the pads inside them, the gate's via sits on the middle
        # finger (a gate's centre, clear of the diffusion pads' metal1)
        set pitch [expr {$l + 0.29}]
        set pad($name,e0) [list [expr {$ox - $nf/2.0*$pitch}] $yd]
        set pad($name,e1) [list [expr {$ox + $nf/2.0*$pitch}] $yd]
        set pad($name,s) [list [expr {$ox + (1 - $nf/2.0)*$pitch}] $yd]
        set pad($name,d) [list [expr {$ox + ($nf - 1 - $nf/2.0)*$pitch}] $yd]
        set pad($name,g1) [list [expr {$ox + (1 - ($nf+1)/2.0)*$pitch}] $yg]
        set pad($name,gn) [list [expr {$ox + ($nf - ($nf+1)/2.0)*$pitch}] $yg]
        set pad($name,g) [list [expr {$ox + ($nf/2 - ($nf+1)/2.0)*$pitch}] $yg]
        # a stack listed in ::nat_plain has no dummy fingers: s and d are its end pads
        if {[info exists ::nat_plain] && $name in $::nat_plain} {
            set pad($name,s) $pad($name,e0)
            set pad($name,d) $pad($name,e1)
        }
    }
    return [lindex $devbox($name) 2]
}

# tie PAD of a device to the track at height TY: via1 on the pad, metal2 to the track, via2
proc tie {p ty} {
    lassign $p x y
    # each line is recorded (x, its y span, its net) so that a leaf's own jumpers can keep clear
    lappend ::m2lines [list $x $y $ty [expr {[info exists ::tnet] ? $::tnet : "?"}]]
    via1 $x $y
    if {$y > $ty} { rect metal2 [expr {$x-0.07}] $ty [expr {$x+0.07}] $y } else { rect metal2 [expr {$x-0.07}] $y [expr {$x+0.07}] $ty }
    via2 $x $ty
}

# the tracks of channel CH: ::track(CH,NET) = y, from YTOP down at 0.7 um pitch: 0.36 wide, as
# wide as a via2's metal3 pad, so no notch is left between two pads (met3.1, met3.2);
# returns the y of the next free track
proc tracks {ch ytop nets} {
    global track
    set y $ytop
    # "-": an empty slot (a sensitive track kept 1.04 um from its neighbours)
    # "p|q": a shared slot, nets whose spans along x do not meet (lahtik_cmst; `finish` checks)
    foreach n $nets {
        set sl [split $n |]
        if {[llength $sl] > 1} { set ::shared([format %.3f $y]) $sl }
        foreach m $sl { if {$m ne "-"} { set track($ch,$m) $y } }
        set y [expr {$y - 0.7}]
    }
    return $y
}
# the nets of a channel's list, shared slots split
proc slot_nets {nets} { set o {}; foreach n $nets { foreach m [split $n |] { lappend o $m } }; return $o }
# metal2 rectangles of a recorded line {x y_pad y_track net}: the line, the via1 pad, the via2 pad
proc m2_rects {l} {
    lassign $l x y ty
    return [list [list [expr {$x-0.07}] [expr {min($y,$ty)}] [expr {$x+0.07}] [expr {max($y,$ty)}]] \
        [list [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]] \
        [list [expr {$x-0.14}] [expr {$ty-0.19}] [expr {$x+0.14}] [expr {$ty+0.19}]]]
}
# the x's of net N's recorded lines
proc line_xs {n} { set o {}; foreach l $::m2lines { if {[lindex $l 3] eq $n} { lappend o [lindex $l 0] } }; return $o }
# jumper NET YU YL NETS_U NETS_L: a metal2 jumper from NET's track at YU (upper channel) to its
# track at YL (lower channel), where the upper row's lines (net in NETS_U) and the lower row's
# (NETS_L) end; at the x that adds the least track to either, and 0.14 um (met2.2) clear of every
# other net's recorded line and pad; KEEP "l" keeps the lower track as it is (the jumper within its
# span: the upper track reaches over to it), KEEP {XA XB} keeps the jumper between XA and XB (clear
# of the nets that share its slots). Returns the x.
proc jumper {yu yl nu nl {keep ""}} {
    set mine {}; set xu {}; set xl {}
    # (the net's own lines count too, except where the jumper stands on one: their via2s would
    # stand too close, via2.2)
    set own {}
    foreach l $::m2lines {
        lassign $l x y ty n
        if {$n eq $nu} { lappend xu $x } elseif {$n eq $nl} { lappend xl $x }
        if {$n in [list $nu $nl]} { lappend own $l } else { lappend mine {*}[m2_rects $l] }
    }
    set ua [tcl::mathfunc::min {*}$xu]; set ub [tcl::mathfunc::max {*}$xu]
    set la [tcl::mathfunc::min {*}$xl]; set lb [tcl::mathfunc::max {*}$xl]
    set cands {}
    set xs [concat $xu $xl]
    for {set x [expr {min($ua,$la)}]} {$x <= max($ub,$lb) + 1e-6} {set x [expr {$x + 0.05}]} { lappend xs [grid5 $x] }
    foreach x $xs {
        set cost [expr {max(0, $ua-$x) + max(0, $x-$ub) + max(0, $la-$x) + max(0, $x-$lb)}]
        if {$keep eq "l"} { set ka $la; set kb $lb } elseif {[llength $keep] == 2} { lassign $keep ka kb } else { set ka -1e9; set kb 1e9 }
        if {$x < $ka - 1e-6 || $x > $kb + 1e-6} continue
        lappend cands [list $cost $x]
    }
    foreach c [lsort -real -index 0 [lsort -real -index 1 $cands]] {
        lassign $c cost x
        # the jumper's line and its two via2 pads
        set jr [list [list [expr {$x-0.07}] $yl [expr {$x+0.07}] $yu] \
            [list [expr {$x-0.14}] [expr {$yl-0.19}] [expr {$x+0.14}] [expr {$yl+0.19}]] \
            [list [expr {$x-0.14}] [expr {$yu-0.19}] [expr {$x+0.14}] [expr {$yu+0.19}]]]
        set ok 1
        set others $mine
        foreach l $own { if {abs([lindex $l 0] - $x) > 1e-3} { lappend others {*}[m2_rects $l] } }
        foreach r $others {
            lassign $r a b c d
            foreach q $jr {
                lassign $q e f g h
                if {$a < $g + 0.14 && $c > $e - 0.14 && $b < $h + 0.14 && $d > $f - 0.14} { set ok 0; break }
            }
            if {!$ok} break
        }
        if {!$ok} continue
        set ::tnet $nu; via2 $x $yu
        set ::tnet $nl; via2 $x $yl
        unset ::tnet
        rect metal2 [expr {$x-0.07}] $yl [expr {$x+0.07}] $yu
        # the jumper is a line of both nets for the jumpers after it
        lappend ::m2lines [list $x $yl $yu "jumper:$nu"]
        return $x
    }
    error "no room for a jumper of $nu"
}
# the x's of the via2s on net N's track at Y (its part of the slot, if the slot is shared)
proc track_xs {n y} {
    set k [format %.3f $y]
    if {[info exists ::shared($k)]} { return $::trackuse_n($k,$n) }
    return $::trackuse($k)
}
proc track_wires {ch x1 x2 nets} {
    global track
    foreach n $nets { if {$n eq "-"} continue; rect metal3 $x1 [expr {$track($ch,$n)-0.18}] $x2 [expr {$track($ch,$n)+0.18}] }
}
# join each net's track in channel A to its track in channel B by a metal2 jumper, from X on at
# 0.7 um pitch; returns the x past the last jumper
proc jumpers {a b x nets} {
    global track
    foreach n $nets {
        set ya $track($a,$n); set yb $track($b,$n)
        via2 $x $ya; via2 $x $yb
        rect metal2 [expr {$x-0.07}] [expr {min($ya,$yb)}] [expr {$x+0.07}] [expr {max($ya,$yb)}]
        set x [expr {$x + 0.7}]
    }
    return $x
}
proc pin {net x y} {
    box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $net FreeSans 0.1um 0 0 0 c metal3
    port make
}
# a label naming an internal net (not a port)
proc tag {net x y} {
    box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $net FreeSans 0.1um 0 0 0 c metal3
}

# ===========================================================================================
# lahtik_buf: starved NAND(in, en) and three inverters into clk (spice/lahtik_buf.spice)
# ===========================================================================================
proc draw_buf {} {
    global pad devbox track
    load lahtik_buf -silent
    # columns: PMOS over NMOS, in the schematic's order
    set cols {
        {xp1l pfet_01v8 0.42 8   xn1l nfet_01v8 0.42 8}
        {xp1a pfet_01v8 0.42 0.5 xn1a nfet_01v8 0.42 0.5}
        {xp1b pfet_01v8 0.42 0.5 xn1b nfet_01v8 0.42 0.5}
        {xp2  pfet_01v8 0.42 2   xn2  nfet_01v8 0.42 2}
        {xp3  pfet_01v8 0.42 0.5 xn3  nfet_01v8 0.42 0.5}
        {xp4  pfet_01v8 1    0.5 xn4  nfet_01v8 0.5  0.5}
    }
    set pnets {vdd p1 n1 in en n2 n3 clk vss}
    set nnets {vdd n1 in en n2 n3 clk m1 m1l vss}
    set ymid [tracks P 0 $pnets]
    set ybot [tracks N [expr {$ymid - 0.7}] $nnets]
    # NMOS row under the channels, PMOS row above them (2 um clear of the outer tracks)
    set yn [expr {$ybot - 2.0 - 2.5}]
    set yp 2.0
    set x 0.0
    foreach c $cols {
        lassign $c pn pt pw pl nn nt nw nl
        set x1 [dev $pn sky130_fd_pr__$pt p $pw $pl $x $yp bottom]
        set x2 [dev $nn sky130_fd_pr__$nt n $nw $nl $x $yn top]
        set x [expr {max($x1, $x2) + 0.6}]
    }
    set x [expr {$x - 0.6}]
    # one n-well under the PMOS row
    lassign $devbox(xp1l) wx1 wy1; lassign $devbox(xp4) - - wx2 wy2
    foreach {d} {xp1l xp1a xp1b xp2 xp3 xp4} {
        lassign $devbox($d) - by1 - by2
        set wy1 [expr {min($wy1, $by1)}]; set wy2 [expr {max($wy2, $by2)}]
    }
    rect nwell [expr {$wx1 - 0.4}] [expr {$wy1 - 0.4}] [expr {$wx2 + 0.4}] [expr {$wy2 + 0.4}]
    # device terminals -> tracks of the row's channel (s d g as in the schematic; the generator's
    # pads are symmetric)
    foreach {d t net} {
        xp1l s vdd  xp1l d p1  xp1l g vss
        xp1a s p1   xp1a d n1  xp1a g in
        xp1b s vdd  xp1b d n1  xp1b g en
        xn1l s vss  xn1l d m1l xn1l g vdd
        xn1a s m1   xn1a d n1  xn1a g in
        xn1b s m1l  xn1b d m1  xn1b g en
        xp2 s vdd   xp2 d n2   xp2 g n1
        xn2 s vss   xn2 d n2   xn2 g n1
        xp3 s vdd   xp3 d n3   xp3 g n2
        xn3 s vss   xn3 d n3   xn3 g n2
        xp4 s vdd   xp4 d clk  xp4 g n3
        xn4 s vss   xn4 d clk  xn4 g n3
    } {
        set ch [expr {[string index $d 1] eq "p" ? "P" : "N"}]
        tie $pad($d,$t) $track($ch,$net)
    }
    # guard rings: a tie on the channel side of each ring, at its left corner (the ring's centre
    # line is the device's box; the pads' metal2 lines keep 0.3 um from it)
    foreach {d net} {xp1l vdd xp1a vdd xp1b vdd xp2 vdd xp3 vdd xp4 vdd xn1l vss xn1a vss xn1b vss xn2 vss xn3 vss xn4 vss} {
        lassign $devbox($d) bx1 by1 bx2 by2
        if {$net eq "vdd"} { tie [list $bx1 $by1] $track(P,vdd) } else { tie [list $bx1 $by2] $track(N,vss) }
    }
    set xj [expr {$x + 0.8}]
    set xend [jumpers P N $xj {vdd n1 in en n2 n3 clk vss}]
    track_wires P -0.5 $xend $pnets
    track_wires N -0.5 $xend $nnets
    foreach n {vdd vss en in clk} { pin $n -0.2 $track(P,$n) }
    save lahtik_buf
    gds write lahtik_buf.gds
}


# ===========================================================================================
# Bands: the scheme of lahtik_buf for any leaf. A band is an upper row (gate contacts at the
# bottom), a channel of tracks for it, a channel for the lower row, and the lower row (gate
# contacts at the top). Rings are tied to vdd (pfet) or vss (nfet). A terminal whose net has no
# track in its own row's channel runs straight on to the other channel's track (the caller keeps
# that line clear: the capacitor puts its switch's source right under its gate). After the bands,
# `finish` draws the tracks, a vertical metal2 spine a net past the right end joining that net's
# tracks in every channel, and the port labels at the left end of each port's first track.
# ===========================================================================================
set ::nchan 0
set ::chans {}
proc grid5 {x} { return [expr {round($x/0.005)*0.005}] }
# move a placed device by (DX, DY), with its pads and box
proc shift {name dx dy} {
    global pad devbox
    set dx [grid5 $dx]; set dy [grid5 $dy]
    select cell $name
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
    select clear
    foreach k [array names pad $name,*] {
        lassign $pad($k) px py
        set pad($k) [list [expr {$px+$dx}] [expr {$py+$dy}]]
    }
    lassign $devbox($name) a b c d
    set devbox($name) [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
}
# place a row: ENTRIES {name type w l xc s d g}, centred at xc; SIDE bottom (upper row: boxes'
# lower edges at Y) or top (lower row: boxes' upper edges at Y). Returns the row's height.
proc row {entries y side {align ""}} {
    global devbox
    # ALIGN: which edge of the boxes stands at Y (by default the gate contact's side)
    if {$align eq ""} { set align $side }
    set h 0
    foreach e $entries {
        lassign $e n t w l xc
        set pol [expr {[string match *pfet* $t] ? "p" : "n"}]
        dev $n sky130_fd_pr__$t $pol $w $l $xc $y $side
        lassign $devbox($n) x1 y1 x2 y2
        set h [expr {max($h, $y2 - $y1)}]
        if {$align eq "bottom"} { set dy [expr {$y - $y1}] } else { set dy [expr {$y - $y2}] }
        shift $n [expr {$xc - ($x1 + $x2)/2.0}] $dy
    }
    return $h
}
# one n-well rectangle over each run of neighbouring pfets of a row that share the vdd well (a
# pfet listed in ::own_well has its own well, the generator's, tied to its own source, and breaks
# the run)
proc row_well {entries} {
    global devbox
    set bb {}
    foreach e [concat $entries {{- -}}] {
        lassign $e n t
        if {$n ne "-" && ![string match *pfet* $t]} continue
        if {$n eq "-" || ([info exists ::own_well] && $n in $::own_well)} {
            if {$bb ne {}} {
                lassign $bb a b c d
                rect nwell [expr {$a-0.4}] [expr {$b-0.4}] [expr {$c+0.4}] [expr {$d+0.4}]
            }
            set bb {}
            continue
        }
        lassign $devbox($n) x1 y1 x2 y2
        if {$bb eq {}} { set bb [list $x1 $y1 $x2 $y2] } else {
            lassign $bb a b c d
            set bb [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        }
    }
}
# tie a source or drain pad of a device of length L to the track at TY. Below L = 0.45 um the two
# pads' via1 would stand too close (0.44 um apart at L = 0.15) and a line beside the gate's via
# would touch it: the drain's via moves 0.45 um away from the gate on a metal1 stub, and both
# lines jog outward to 0.4 um from the gate's centre (clear of the gate's via and the ring's);
# the gate's via moves 0.05 um away from the diffusion, whose pads' metal1 it would come within
# 0.115 um of (met1.2).
proc tie_sd {p ty l t xc side} {
    if {$l >= 0.45} { tie $p $ty; return }
    lassign $p x y
    set away [expr {$side eq "top" ? -1 : 1}]
    if {$t eq "d"} {
        set yv [expr {$y + $away*0.45}]
        # as wide as the pad's own metal1 (0.23), so no notch is left between them (met1.2)
        rect metal1 [expr {$x-0.115}] [expr {min($y,$yv)}] [expr {$x+0.115}] [expr {max($y,$yv)}]
        set y $yv
    }
    via1 $x $y
    set xl [expr {$x < $xc ? $xc - 0.4 : $xc + 0.4}]
    rect metal2 [expr {min($x,$xl)-0.07}] [expr {$y-0.07}] [expr {max($x,$xl)+0.07}] [expr {$y+0.07}]
    if {$y > $ty} { rect metal2 [expr {$xl-0.07}] $ty [expr {$xl+0.07}] $y } else { rect metal2 [expr {$xl-0.07}] $y [expr {$xl+0.07}] $ty }
    via2 $xl $ty
}
# band Y UPPER LOWER PNETS NNETS ?GAP?: a band whose top is at Y, GAP between each row and its
# channel; returns the y of its lower edge
proc band {y upper lower pnets nnets {gap 0.9} {upper2 {}}} {
    global pad devbox track
    set hu [row $upper $y bottom]
    # the upper row's boxes: lower edges aligned at y - hu
    foreach e $upper { lassign $e n; shift $n 0 [expr {$y - $hu - [lindex $devbox($n) 1]}] }
    set yb [expr {$y - $hu}]
    # UPPER2: a second upper row 0.6 um under the first (boxes' upper edges aligned), gate contacts
    # at the bottom too, tied to the upper channel as the first
    if {[llength $upper2]} {
        set h2 [row $upper2 [expr {$yb - 0.6}] bottom top]
        set yb [expr {$yb - 0.6 - $h2}]
    }
    set cp [incr ::nchan]; set cn [incr ::nchan]
    set y2 [tracks $cp [expr {$yb - $gap}] $pnets]
    set y3 [tracks $cn $y2 $nnets]
    set pnets [slot_nets $pnets]; set nnets [slot_nets $nnets]
    lappend ::chans $cp $pnets $cn $nnets
    set yt [expr {$y3 + 0.7 - $gap}]
    set hl [row $lower $yt top]
    row_well [concat $upper $upper2]
    row_well $lower
    foreach rows [list [list $upper $cp $cn bottom] [list $upper2 $cp $cn bottom] [list $lower $cn $cp top]] {
        lassign $rows entries own other side
        set ownnets [expr {$own == $cp ? $pnets : $nnets}]
        foreach e $entries {
            lassign $e n t w l xc s d g
            foreach term {s d g} net [list $s $d $g] {
                # "-": a local net that the caller wires itself
                if {$net eq "-"} continue
                set ch [expr {$net in $ownnets ? $own : $other}]
                set ::tnet $net
                if {$term eq "g"} {
                    lassign $pad($n,g) gx gy
                    if {$l < 0.45} { set gy [expr {$gy + ($side eq "top" ? 0.05 : -0.05)}] }
                    tie [list $gx $gy] $track($ch,$net)
                } else { tie_sd $pad($n,$term) $track($ch,$net) $l $term $xc $side }
            }
            set rn [expr {[string match *pfet* $t] ? "vdd" : "vss"}]
            # ::ring_net(NAME): a ring (an own well's) tied to another net
            if {[info exists ::ring_net($n)]} { set rn $::ring_net($n) }
            set ch [expr {$rn in $ownnets ? $own : $other}]
            set ::tnet $rn
            lassign $devbox($n) bx1 by1 bx2 by2
            # the ring's tie at its left corner on the channel side (right corner if listed)
            set bx [expr {[info exists ::ring_right] && $n in $::ring_right ? $bx2 : $bx1}]
            if {$side eq "bottom"} { tie [list $bx $by1] $track($ch,$rn) } else { tie [list $bx $by2] $track($ch,$rn) }
        }
    }
    unset -nocomplain ::tnet
    return [expr {$yt - $hl}]
}
# tracks, spines and port labels of a leaf whose devices span X1..X2
# FIRST and LAST: nets whose spines stand first and last, an empty slot after the first and before
# each of the last
# TAGS: internal nets named by a label (no port) on their first track, so the extracted netlist
# keeps the names that the benches read (.ic, .save, meas)
proc finish {x1 x2 ports {first {}} {last {}} {tags {}}} {
    global track
    set nets {}
    foreach {ch cnets} $::chans { foreach n $cnets { if {$n ni $nets && $n ne "-"} { lappend nets $n } } }
    set mid {}
    foreach n $nets { if {$n ni $first && $n ni $last} { lappend mid $n } }
    set order {}
    foreach n $first { if {$n in $nets} { lappend order $n } }
    if {[llength $order]} { lappend order - }
    set order [concat $order $mid]
    foreach n $last { if {$n in $nets} { lappend order - $n } }
    set xs [expr {$x2 + 0.8}]
    foreach n $order {
        if {$n eq "-"} { set xs [expr {$xs + 0.7}]; continue }
        set ys {}
        foreach {ch cnets} $::chans { if {$n in $cnets} { lappend ys $track($ch,$n) } }
        if {[llength $ys] < 2} continue
        set ::tnet $n
        foreach y $ys { via2 $xs $y }
        unset ::tnet
        rect metal2 [expr {$xs-0.07}] [tcl::mathfunc::min {*}$ys] [expr {$xs+0.07}] [tcl::mathfunc::max {*}$ys]
        set xs [expr {$xs + 0.7}]
    }
    # each track reaches only from its first via2 to its last (its spine's, if it has one): a
    # net's wiring grows with its own reach, not with the leaf's width; a port's label sits at
    # the right end of its first track
    foreach {ch cnets} $::chans {
        foreach n $cnets {
            if {$n eq "-"} continue
            set y $track($ch,$n)
            set xu [track_xs $n $y]
            set xa [expr {[tcl::mathfunc::min {*}$xu] - 0.18}]
            # at least 0.72 um long: a lone via2's pad is under metal3's minimum area (met3.6)
            set xb [expr {max([tcl::mathfunc::max {*}$xu] + 0.18, $xa + 0.72)}]
            rect metal3 $xa [expr {$y-0.18}] $xb [expr {$y+0.18}]
            set tend($ch,$n) $xb
            lappend spans([format %.3f $y]) [list $xa $xb $n]
        }
    }
    # the nets of a shared slot must stand 0.3 um apart along it (met3.2)
    foreach k [array names spans] {
        set sp [lsort -real -index 0 $spans($k)]
        for {set i 1} {$i < [llength $sp]} {incr i} {
            lassign [lindex $sp [expr {$i-1}]] - b1 n1
            lassign [lindex $sp $i] a2 - n2
            if {$a2 - $b1 < 0.3} { error "shared slot at y = $k: $n1 and $n2 meet (x = $b1, $a2)" }
        }
    }
    foreach p $ports {
        foreach {ch cnets} $::chans {
            if {$p in $cnets} { pin $p [expr {$tend($ch,$p) - 0.18}] $track($ch,$p); break }
        }
    }
    foreach t $tags {
        foreach {ch cnets} $::chans {
            if {$t in $cnets} { tag $t [expr {$tend($ch,$t) - 0.18}] $track($ch,$t); break }
        }
    }
    set ::nchan 0
    set ::chans {}
    array unset ::trackuse
    array unset ::trackuse_n
    array unset ::shared
    set ::m2lines {}
}

# ===========================================================================================
# lahtik_cap: C0 and the 63 trim units in one common-centroid array (spice/lahtik_cap.spice)
# ===========================================================================================
# (the capacitor's counts and sizes are set at the top of this script)
# Common centroid: the array has R rows and C columns (C odd, R*C >= C0 + 2^bits - 1); the
# bit-0 cell takes the centre and every other cell is paired with its mirror through the centre,
# so every group's centroid is the centre. The pairs, in row order over the upper half, are
# dealt to C0, the bits 1..5 and spares by largest deficit (each group gets its share of
# every stretch of the order), so the groups are interleaved over the whole array.
# Returns a dict (r,c) -> c0 | u<k> | d.
proc cap_plan {c0 bits rows} {
    set n [expr {$c0 + (1 << $bits) - 1}]
    set cols [expr {int(ceil(double($n)/$rows))}]
    if {$cols % 2 == 0} { incr cols }
    set npairs [expr {($rows*$cols - 1)/2}]
    # pairs wanted by each group; an odd C0 gives its last cell a spare as its mirror
    set want(c0) [expr {$c0/2}]
    set want(c0d) [expr {$c0 % 2}]
    for {set k 1} {$k < $bits} {incr k} { set want(u$k) [expr {1 << ($k-1)}] }
    set used 0
    foreach g [array names want] { incr used $want($g) }
    set want(d) [expr {$npairs - $used}]
    foreach g [array names want] { set got($g) 0 }
    set rc [expr {($rows-1)/2}]; set cc [expr {($cols-1)/2}]
    set plan [dict create]
    dict set plan $rc,$cc u0
    set i 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            if {$r*$cols + $c >= $npairs} break
            incr i
            set best {}; set bd -1e9
            foreach g [lsort [array names want]] {
                if {$got($g) >= $want($g)} continue
                set def [expr {double($i)*$want($g)/$npairs - $got($g)}]
                if {$def > $bd} { set bd $def; set best $g }
            }
            incr got($best)
            set mr [expr {$rows-1-$r}]; set mc [expr {$cols-1-$c}]
            if {$best eq "c0d"} { dict set plan $r,$c c0; dict set plan $mr,$mc d } else {
                dict set plan $r,$c $best; dict set plan $mr,$mc $best
            }
        }
    }
    return [list $cols $plan]
}
# A cell (one column of a band): the capacitor (upper row), its tie right under it (second upper
# row) and its switch (lower row), all on one vertical line x_c through the capacitor's gate
# contact: the tie's drain pad and the switch's drain pad stand on that line. The cell's gate node
# is its own, that metal2 line (capacitor's gate, tie's drain in a unit, switch's drain); no track.
# Only vc, the trim bits and the rails are shared, on tracks, so every cell carries the same
# wiring and the binary weights stay binary. The capacitor's source and drain, and the tie's
# source, go up to their rings on metal1; in a C0 cell or a dummy the tie (a tied-off dummy) has
# its drain on metal1 to its ring too, under the gate line without a via. The capacitor's ring is
# tied at its right corner, clear of the tie. The upper channel holds vdd only; the tie's and the
# switch's gates share one line at x_c - 0.645 down to the trim track in the lower channel.
proc draw_cap {} {
    global cap_c0 cap_bits cap_rows cap_wl sw_wl tie_wl devbox pad
    load lahtik_cap -silent
    lassign [cap_plan $cap_c0 $cap_bits $cap_rows] cols plan
    lassign $cap_wl cw cl; lassign $sw_wl sw sl; lassign $tie_wl tw tl
    # tie and switch centred so that their drain pad (x_sd right of the centre) is on x_c
    set xot [expr {$tl/2.0 + 0.145}]; set xos [expr {$sl/2.0 + 0.145}]
    set hc [expr {($cl + 1.43)/2.0}]; set hs [expr {($sl + 1.43)/2.0}]; set ht [expr {($tl + 1.43)/2.0}]
    set left [expr {min(-$hc, -$xot - $ht, -$xos - $hs)}]
    set right [expr {max($hc, -$xot + $ht, -$xos + $hs)}]
    set pitch [expr {ceil(($right - $left + 0.6)/0.05)*0.05}]
    set x0 [expr {-$left + 0.5}]
    set trimnet {}
    for {set k 0} {$k < $cap_bits} {incr k} { lappend trimnet trim$k }
    set gap 0.9
    set y 0
    set xmax 0
    set cells {}
    for {set r -1} {$r <= $cap_rows} {incr r} {
        set up {}; set up2 {}; set lo {}; set nn {vss}
        for {set c -1} {$c <= $cols} {incr c} {
            set g d
            if {$r >= 0 && $r < $cap_rows && $c >= 0 && $c < $cols} { set g [dict get $plan $r,$c] }
            set xc [expr {$x0 + ($c + 1)*$pitch}]
            set id [expr {$r+1}]_[expr {$c+1}]
            # capacitor gate; tie drain and gate; switch source, drain and gate
            switch -glob $g {
                d   { set cg vdd; set td -; set tg vdd; set ss vss; set sd vss; set sg vss }
                c0  { set cg -;   set td -; set tg vdd; set ss vc;  set sd -;   set sg vdd }
                u*  { set k [string range $g 1 end]
                      set cg -;   set td -; set tg [lindex $trimnet $k]; set ss vc; set sd -; set sg $tg }
            }
            lappend up [list xc$id pfet_01v8_lvt $cw $cl $xc - - $cg]
            lappend up2 [list xt$id pfet_01v8_hvt $tw $tl [expr {$xc - $xot}] - $td $tg]
            lappend lo [list xs$id nfet_01v8 $sw $sl [expr {$xc - $xos}] $ss $sd $sg]
            lappend ::ring_both xc$id xt$id
            lappend ::ring_right xc$id
            foreach n [list $ss $sd $sg $tg] { if {$n ne "-" && $n ni $nn} { lappend nn $n } }
            lappend cells [list $id $g]
        }
        # vc's track (all of its wiring adds to C) with an empty slot either side: a neighbour at
        # 0.34 um couples about 0.1 fF/um of metal3 into vc
        set nn [concat - vc - [lsort [lsearch -all -inline -not $nn vc]]]
        set y [band $y $up $lo {vdd} $nn $gap $up2]
        set y [expr {$y - 1.2}]
        set xmax [expr {max($xmax, [lindex $devbox(xc[expr {$r+1}]_[expr {$cols+1}]) 2])}]
    }
    foreach cell $cells {
        lassign $cell id g
        # capacitor's source and drain, and the tie's source, on metal1 up to their rings; a
        # dummy tie's drain too
        set ms [list xc$id s xc$id d xt$id s]
        if {![string match u* $g]} { lappend ms xt$id d }
        foreach {dv t} $ms {
            lassign $pad($dv,$t) px py
            rect metal1 [expr {$px-0.115}] $py [expr {$px+0.115}] [lindex $devbox($dv) 3]
        }
        if {$g eq "d"} continue
        # the cell's own gate node: capacitor's gate down to the switch's drain, via the tie's
        # drain in a unit
        lassign $pad(xc$id,g) gx gy
        lassign $pad(xs$id,d) sx sy
        via1 $gx $gy; via1 $sx $sy
        rect metal2 [expr {$gx-0.07}] $sy [expr {$gx+0.07}] $gy
        if {[string match u* $g]} { lassign $pad(xt$id,d) dx dy; via1 $dx $dy }
    }
    finish 0 $xmax [concat vdd vss vc $trimnet]
    puts "lahtik_cap: $cap_rows x $cols array (+ dummy ring), pitch $pitch um"
    for {set r 0} {$r < $cap_rows} {incr r} {
        set line ""
        for {set c 0} {$c < $cols} {incr c} {
            set g [dict get $plan $r,$c]
            append line [expr {$g eq "c0" ? "." : $g eq "d" ? "D" : [string range $g 1 end]}]
        }
        puts "  $line"
    }
    save lahtik_cap
    gds write lahtik_cap.gds
}

# ===========================================================================================
# lahtik_steer: interdigitated copies and sink mirror with dummies (spice/lahtik_steer.spice)
# ===========================================================================================
# Each entry: name type W L s d g. The copies I1, Ir and I2 (W=12 L=20 each, one finger as in
# the schematic and as lahtik_bias's diode: split into two W=6 fingers they gave 13 % more
# current, the kit's models bin on the finger's width, docs/failures.md) stand in the order
# D 1 r 2 D, so a linear gradient cancels in I_ch = I1 + I2 and Ir is their mean; their lvt
# cascodes D 1 r 2 D the same; the sink's diode and its four copies D k k d k k D (the diode at
# the centroid of the four). Dummies are tied off whole (gate, source and drain at their rail).
proc width_of {t l {nf 1}} { return [expr {$nf*($l + 0.29) + ([string match *nvt* $t] ? 1.34 : 1.14)}] }
proc draw_steer {} {
    global devbox
    load lahtik_steer -silent
    set upper {
        {xdp0 pfet_01v8 12 20 vdd vdd vdd}
        {xi1 pfet_01v8 12 20 vdd c1 vbp}
        {xir pfet_01v8 12 20 vdd cr vbp}
        {xi2 pfet_01v8 12 20 vdd c2 vbp}
        {xdp1 pfet_01v8 12 20 vdd vdd vdd}
        {xdc0 pfet_01v8_lvt 4 1 vdd vdd vdd}
        {xc1 pfet_01v8_lvt 4 1 c1 a vbp}
        {xcr pfet_01v8_lvt 4 1 cr g vbp}
        {xc2 pfet_01v8_lvt 4 1 c2 vc vbp}
        {xdc1 pfet_01v8_lvt 4 1 vdd vdd vdd}
        {xop pfet_01v8 0.42 0.5 vdd outb out}
        {xep pfet_01v8 0.42 0.5 vdd enb en}
    }
    set lower {
        {xdn0 nfet_01v8 4 10 vss vss vss}
        {xk1 nfet_01v8 4 10 vss k g}
        {xk2 nfet_01v8 4 10 vss k g}
        {xmd nfet_01v8 4 10 vss g g}
        {xk3 nfet_01v8 4 10 vss k g}
        {xk4 nfet_01v8 4 10 vss k g}
        {xdn1 nfet_01v8 4 10 vss vss vss}
        {xdm nfet_01v8_lvt 4 1 vss dm dm}
        {xsa nfet_01v8 0.42 0.18 vc a out}
        {xsb nfet_01v8 0.42 0.5 dm a outb}
        {xsk nfet_01v8 0.42 0.18 vc k outb}
        {xsr nfet_01v8 0.42 0.15 r k out}
        {xfe nfet_01v8 1 0.5 vdd fd en}
        {xfn nfet_03v3_nvt 0.5 0.9 r fd vc}
        {xon nfet_01v8 0.42 0.5 vss outb out}
        {xen nfet_01v8 0.42 0.5 vss enb en}
        {xcv nfet_01v8 0.84 0.5 vss vc enb}
        {xcg nfet_01v8 0.42 0.5 vss g enb}
        {xcr2 nfet_01v8 0.42 0.5 vss r enb}
        {xcc1 nfet_01v8 0.42 0.5 vss c1 enb}
        {xcc2 nfet_01v8 0.42 0.5 vss c2 enb}
        {xccr nfet_01v8 0.42 0.5 vss cr enb}
    }
    set rows {}
    set xmax 0
    foreach entries [list $upper $lower] {
        set x 0.0; set out {}; set nets {}
        foreach e $entries {
            lassign $e n t w l s d g
            set wd [width_of $t $l]
            lappend out [list $n $t $w $l [expr {$x + $wd/2.0}] $s $d $g]
            set x [expr {$x + $wd + 0.6}]
            foreach nn [list $s $d $g] { if {$nn ni $nets} { lappend nets $nn } }
        }
        set xmax [expr {max($xmax, $x - 0.6)}]
        lappend rows $out $nets
    }
    lassign $rows up pn lo nn
    if {"vdd" ni $pn} { lappend pn vdd }
    if {"vss" ni $nn} { lappend nn vss }
    # vc's tracks first in each channel with an empty slot either side, out and outb (full swings
    # at each turnaround) last behind an empty slot: next to outb, vc took 15 fF of coupling
    # (about 6 mV on vc an edge) and the sink's gate g 14.6 fF (docs/failures.md, entry 24)
    foreach ch {pn nn} {
        set rest {}
        foreach n [set $ch] { if {$n ni {vc out outb vdd vss}} { lappend rest $n } }
        set sw {}
        foreach n {out outb} { if {$n in [set $ch]} { lappend sw $n } }
        # upper channel: out, outb nearest the upper row, vdd as a shield, then vc; lower channel:
        # vc at the top, vss as a shield, out, outb nearest the lower row (their lines from the
        # rows stay short)
        # (out and outb swing apart: a rail between them, or their coupling counts twice)
        if {$ch eq "pn"} {
            set $ch [concat [lindex $sw 0] vdd [lrange $sw 1 end] - vc - $rest]
        } else {
            set $ch [concat - vc - $rest [lrange $sw 1 end] vss [lindex $sw 0]]
        }
    }
    band 0 $up $lo $pn $nn
    finish 0 $xmax {vdd vss en vbp out vc} {vc} {out outb}
    save lahtik_steer
    gds write lahtik_steer.gds
}

# ===========================================================================================
# lahtik_cmst: the current comparator (spice/lahtik_cmst.spice, revision 2, 40 devices)
# ===========================================================================================
# Three bands. Band 1 holds every device of the decision and the logic, in the order of their
# nets, so that a, b, outi, out and ic each reach only across their own devices: its upper row (PMOS)
# the lvt cascodes of the unit copies D 1 2 D, the follower xfp, stage 1's load xp1s, xfe, stage
# 2's load and pull-up, then stages 3 and 4 and the keeper with their starve sources beside them;
# its lower row (NMOS) the ic side (xicpd, the follower xfn right under xfp, stage 1's xn1, xapd,
# stage 2's xn2), the steering switches and the dummy diode, then the logic's NMOS with their
# starve devices. Band 2 is the unit copies I1 and I2 (pfet_01v8 W=12 L=20, one finger each as in
# the schematic: the kit bins on the finger's width) D 1 2 D with a tied-off 12/20 dummy at each
# end, so both copies have the same neighbours and the pair is symmetric about its centre (two
# one-finger devices have no common centroid in a row). Band 3 is the bias chain (vbc, ncb, enb).
# Band 1's channels, and why: a net of both rows (a, b, ic, outi, out, p1, fd) has a track in each
# channel, the two next to the channels' boundary (a nearest, then b, then ic and outi), joined by
# a metal2 jumper where it adds the least track (`jumper`); the static nets stand nearest the rows
# and every other net's lines cross them, so the rows are no farther apart than the static nets and
# five slots of these need. Nets whose spans along the row do not meet share a slot (a with out, ic
# with fd and outi, b with p1; the local nets p3, p4, k1 and dm, n3, n3a, n4, k2 nearest their rows).
# Static nets (vdd, vss, vbp, vbc, ncb, pc1, pc2, en, enb) are joined across bands by spines past
# the right end. The first drawing of revision 2 (a row of the whole leaf's PMOS over one of its
# NMOS, 47 slots between them, a, b, outi and out joined by jumpers in a gap) put 15.6 fF on a,
# 16.2 on b, 18.4 on outi, 12.2 on out and 18.9 on ic.
# Entries: name type W L s d g (the generator's pads are symmetric: s is the left pad). Dummies
# are tied off whole.
proc draw_cmst {} {
    global devbox track
    file delete -force lahtik_cmst.mag lahtik_cmst.gds
    load lahtik_cmst -silent
    set up1 {
        {xdc0 pfet_01v8_lvt 4 1 vdd vdd vdd}
        {xpc1 pfet_01v8_lvt 4 1 pc1 p1 vbc}
        {xpc2 pfet_01v8_lvt 4 1 pc2 ic vbc}
        {xdc1 pfet_01v8_lvt 4 1 vdd vdd vdd}
        {xfp pfet_01v8_lvt 0.42 0.5 ic vss a}
        {xp1s pfet_01v8 3 10 a vdd vbp}
        {xfe pfet_01v8 0.42 0.5 vdd fd enb}
        {xbpu pfet_01v8 0.42 1 vdd b en}
        {xp2s pfet_01v8 1 5 b vdd vbp}
        {xp3 pfet_01v8 0.42 0.5 outi p3 b}
        {xp3s pfet_01v8 12 0.5 p3 vdd vbp}
        {xp3e pfet_01v8 0.42 0.5 vdd outi en}
        {xp4s pfet_01v8 12 0.5 vdd p4 vbp}
        {xp4 pfet_01v8 0.42 0.5 p4 out outi}
        {xk1 pfet_01v8 0.42 0.5 outi k1 out}
        {xk1s pfet_01v8 1 8 k1 vdd vbp}
    }
    set lo1 {
        {xicpd nfet_01v8 0.42 1 vss ic enb}
        {xfn nfet_01v8_lvt 0.42 0.5 ic fd a}
        {xn1 nfet_01v8 0.42 1 vss a ic}
        {xapd nfet_01v8 0.42 1 a vss enb}
        {xn2 nfet_01v8 0.42 0.5 b vss a}
        {xs1a nfet_01v8 0.42 0.5 ic p1 b}
        {xs1b nfet_01v8 0.42 0.5 p1 dm outi}
        {xdm nfet_01v8 0.42 1 dm vss dm}
        {xn3 nfet_01v8 0.42 0.5 outi n3a b}
        {xn3e nfet_01v8 0.42 0.5 n3a n3 en}
        {xn3s nfet_01v8 6 0.5 n3 vss ncb}
        {xn4s nfet_01v8 12 0.5 vss n4 ncb}
        {xn4 nfet_01v8 0.42 0.5 n4 out outi}
        {xn4pd nfet_01v8 0.42 1 out vss enb}
        {xk2 nfet_01v8 0.42 0.5 outi k2 out}
        {xk2s nfet_01v8 1.5 4 k2 vss ncb}
    }
    set up2 {
        {xdu0 pfet_01v8 12 20 vdd vdd vdd}
        {xpu1 pfet_01v8 12 20 vdd pc1 vbp}
        {xpu2 pfet_01v8 12 20 vdd pc2 vbp}
        {xdu1 pfet_01v8 12 20 vdd vdd vdd}
    }
    set up3 {
        {xcbr pfet_01v8 0.42 10 vdd ncb vbp}
        {xcbq pfet_01v8 0.42 10 vdd cbm vbc}
        {xcbp pfet_01v8 0.42 10 cbm vbc vbc}
        {xcbu pfet_01v8 0.42 1 vdd vbc en}
        {xenp pfet_01v8 0.42 1 vdd enb en}
    }
    set lo3 {
        {xcbd nfet_01v8 3 10 vss ncb ncb}
        {xcbn nfet_01v8 0.42 10 vss vbc ncb}
        {xenn nfet_01v8 0.42 1 vss enb en}
    }
    # band 1's channels, top to bottom: the upper one from its row down, the lower one down to its
    # row; the nets of both rows are named X_n on the lower row's side
    set jn {a out b ic outi p1 fd}
    set p1 {a|b|out ic|fd|outi p1|p3|p4|k1 vdd vbp vbc pc1 pc2 en enb vss}
    set n1 {enb en vss ncb p1_n|dm|n3a|n3|n4|k2 ic_n|outi_n b_n|fd_n a_n|out_n}
    set p2 {vdd vbp pc1 pc2}
    set p3 {cbm vdd vbp vbc ncb en enb}
    set n3 {enb en vbc ncb vss}
    set lo1n {}
    foreach e $lo1 {
        foreach k {4 5 6} { if {[lindex $e $k] in $jn} { lset e $k [lindex $e $k]_n } }
        lappend lo1n $e
    }
    lassign [lay_row $up1 0] ue1 - ux1
    # the lower row: the follower xfn right under xfp (the two followers on one vertical line,
    # their ic and a lines the same length to their tracks)
    foreach e $ue1 { if {[lindex $e 0] eq "xfp"} { set xfp [lindex $e 4] } }
    set x0 0
    foreach e $lo1n { lassign $e n t w l; if {$n eq "xfn"} break; set x0 [expr {$x0 + [width_of $t $l] + 0.6}] }
    set x0 [expr {$xfp - [width_of nfet_01v8_lvt 0.5]/2.0 - $x0}]
    lassign [lay_row $lo1n $x0] le1 - lx1
    lassign [lay_row $up2 0] ue2 - ux2
    lassign [lay_row $up3 0] ue3 - ux3
    lassign [lay_row $lo3 0] le3 - lx3
    set y [band 0 $ue1 $le1 $p1 $n1]
    # the jumpers of the nets of both rows, the nearest the boundary first
    # p1's lower track stays as it is and fd's jumper stands left of b's lower track (the nets
    # that share their slots); the upper tracks reach over
    # a's jumper stands under stage 1's long load xp1s (no upper line there), on xn1's drain line,
    # away from ic's jumper and the followers' ic lines (stage 1 multiplies an a-ic capacitance)
    set xn1d [lindex [lsort -real [line_xs a_n]] 1]
    set keep [dict create p1 l fd [list 0 [expr {[tcl::mathfunc::min {*}[line_xs b_n]] - 0.8}]] a [list $xn1d $xn1d]]
    set jx {}
    foreach n $jn { lappend jx $n [jumper $track(1,$n) $track(2,${n}_n) $n ${n}_n [expr {[dict exists $keep $n] ? [dict get $keep $n] : ""}]] }
    puts "lahtik_cmst: jumpers at x = $jx; rows [format %.2f [expr {[lindex $::track(1,a) 0] - [lindex $::track(2,a_n) 0]}]] um apart between a's tracks"
    set y [band [expr {$y - 1.2}] $ue2 {} $p2 {}]
    set y [band [expr {$y - 1.2}] $ue3 $le3 $p3 $n3]
    set xmax [expr {max($ux1, $lx1, $ux2, $ux3, $lx3)}]
    # internal nets keep their names in the extracted netlist (the oscillator's benches set and
    # read xcmst.vbc, xcmst.ncb, xcmst.b): a label on each net's first track, at its first via2
    set lab {}
    foreach {ch cnets} $::chans {
        foreach n $cnets {
            if {$n in {- vdd vss en vbp ic out} || [string match *_n $n] || [dict exists $lab $n]} continue
            set yt $track($ch,$n)
            dict set lab $n [list [tcl::mathfunc::min {*}[track_xs $n $yt]] $yt]
        }
    }
    finish 0 $xmax {vdd vss en vbp ic out}
    dict for {n p} $lab {
        lassign $p lx ly
        box [um [expr {$lx-0.1}]] [um [expr {$ly-0.1}]] [um [expr {$lx+0.1}]] [um [expr {$ly+0.1}]]
        label $n FreeSans 0.1um 0 0 0 c metal3
    }
    # vg16: a port not connected inside this revision (spice/lahtik_cmst.spice); a labelled
    # metal3 pad of its own at the left edge, level with band 1's vbp track
    set yv $track(1,vbp)
    rect metal3 -1.8 [expr {$yv-0.18}] -0.9 [expr {$yv+0.18}]
    pin vg16 -1.35 $yv
    save lahtik_cmst
    gds write lahtik_cmst.gds
}

# ===========================================================================================
# lahtik_bias: the self-biased reference (spice/lahtik_bias.spice)
# ===========================================================================================
# A native series stack is one generator cell of NF fingers on one diffusion (nfet_03v3_nvt
# W=0.84 L=0.9, gate contacts on top): its inner diffusion pads are left open, so Magic extracts
# NF devices in series. Its two end fingers are dummies: the end pad, the end finger's gate and
# the pad inside it are one node (metal1 from the end pad over the end gate's contact, a metal2
# stub to the inner pad), a device with gate, source and drain on one net (netgen drops it), so
# every active segment has a poly neighbour on both sides. The active fingers' gates are joined by
# a metal1 strap over their contacts.
proc nat_ends {n l} {
    global pad
    set hw [expr {$l/2.0 - 0.02}]
    lassign $pad($n,e0) x0 yd; lassign $pad($n,e1) x1 -
    lassign $pad($n,g1) xg1 yg; lassign $pad($n,gn) xgn -
    set pitch [expr {$l + 0.29}]
    # the strap over the active gates (fingers 2 .. NF-1)
    rect metal1 [expr {$xg1 + $pitch - $hw}] [expr {$yg-0.115}] [expr {$xgn - $pitch + $hw}] [expr {$yg+0.115}]
    foreach {xe xg xi} [list $x0 $xg1 [lindex $pad($n,s) 0] $x1 $xgn [lindex $pad($n,d) 0]] {
        # end pad up to the end gate's contact, and across it
        rect metal1 [expr {$xe-0.115}] [expr {min($yd,$yg)}] [expr {$xe+0.115}] [expr {max($yd,$yg)}]
        rect metal1 [expr {min($xe-0.115, $xg-$hw)}] [expr {$yg-0.115}] [expr {max($xe+0.115, $xg+$hw)}] [expr {$yg+0.115}]
        # metal2 stub from the end pad to the inner pad (whose via1 is the terminal's tie)
        via1 $xe $yd
        rect metal2 [expr {min($xe,$xi)-0.07}] [expr {$yd-0.07}] [expr {max($xe,$xi)+0.07}] [expr {$yd+0.07}]
    }
}
# a stack without dummy fingers (::nat_plain): the strap over all its gates
proc nat_strap {n l} {
    global pad
    set hw [expr {$l/2.0 - 0.02}]
    lassign $pad($n,g1) xg1 yg; lassign $pad($n,gn) xgn -
    rect metal1 [expr {$xg1 - $hw}] [expr {$yg-0.115}] [expr {$xgn + $hw}] [expr {$yg+0.115}]
}
# place the entries of a row left to right from X0 (0.6 um apart, 2.4 um either side of a pfet
# with its own well: n-wells of different nets stand 1.27 um apart, nwell.2a); each entry
# {name type w l s d g ?nf?}; returns {entries-with-centres nets x-end}
proc lay_row {entries x0 {centre ""}} {
    set x $x0; set out {}; set nets {}; set prev_own 0
    foreach e $entries {
        lassign $e n t w l s d g nf
        if {$nf eq ""} { set nf 1 }
        if {$nf > 1} { set ::dev_nf($n) $nf }
        set own [expr {[info exists ::own_well] && $n in $::own_well}]
        if {$x > $x0 && ($own || $prev_own)} { set x [expr {$x + 1.8}] }
        set wd [width_of $t $l $nf]
        lappend out [list $n $t $w $l [expr {$x + $wd/2.0}] $s $d $g]
        set x [expr {$x + $wd + 0.6}]
        set prev_own $own
        foreach nn [list $s $d $g] { if {$nn ni $nets} { lappend nets $nn } }
    }
    if {$centre ne ""} {
        # centre the row on CENTRE
        set dx [expr {$centre - ($x0 + $x - 0.6)/2.0}]
        set o2 {}
        foreach e $out { lset e 4 [expr {[lindex $e 4] + $dx}]; lappend o2 $e }
        set out $o2; set x [expr {$x + $dx}]
    }
    return [list $out $nets [expr {$x - 0.6}]]
}
proc draw_bias {} {
    global devbox
    load lahtik_bias -silent
    # the lower cells of the diode's and Mp3's strings: bulk at their own source, each in its own
    # well (spice/lahtik_bias.spice)
    set ::own_well {xmp0b xmp3b xmp0d}
    array set ::ring_net {xmp0b p0a xmp3b p3a xmp0d p0c}
    # Band 1. Upper row: the J mirror's upper cells D 0a 3a 0c D (Mp3 at Mp0's centroid: J = 1/2
    # holds under a linear gradient), then Mpy, the lvt cascodes, the start-up's copies.
    set up1 {
        {xdp0 pfet_01v8 12 20 vdd vdd vdd}
        {xmp0a pfet_01v8 12 20 vdd p0a vbp}
        {xmp3a pfet_01v8 12 20 vdd p3a vbp}
        {xmp0c pfet_01v8 12 20 vdd p0c vbp}
        {xdp1 pfet_01v8 12 20 vdd vdd vdd}
        {xmpy pfet_01v8 13.5 20 vdd cy vbp}
        {xmcy pfet_01v8_lvt 4 1 cy y vbp}
        {xmc3 pfet_01v8_lvt 2 1 c3 g3 vbp}
        {xmbo pfet_01v8 5 2 vdd bo vbp}
    }
    # Lower row: the PTAT pair and M3's copy Mn2 common-centroid, D 3a 2a 4 2b 3b D (M3's two
    # cells and Mn2's two either side of M4), then Mnd (M3's copy into the flag)
    set lo1 {
        {xdn0 nfet_01v8 5 20 vss vss vss}
        {xm3a nfet_01v8 5 20 m3m g3 g3}
        {xmn2a nfet_01v8 2.5 20 n2m vz g3}
        {xm4 nfet_01v8 17.8 8 x d4 g3}
        {xmn2b nfet_01v8 2.5 20 vss n2m g3}
        {xm3b nfet_01v8 5 20 vss m3m g3}
        {xdn1 nfet_01v8 5 20 vss vss vss}
        {xmnd nfet_01v8 2.5 20 vss dt g3}
    }
    # Band 2. Upper row: the strings' lower cells 0b 3b 0d under 0a 3a 0c, each in its own well,
    # dummies at the ends; the flag's copy Mpd, the power-up capacitor, the inverters' and the
    # clamps' pfets. Lower row: Mc4 (60 native segments), the kick, the level shift, the switch,
    # the latch and the clamps.
    set up2 {
        {xdp2 pfet_01v8 12 20 vdd vdd vdd}
        {xmp0b pfet_01v8 12 20 p0a vbp vbp}
        {xmp3b pfet_01v8 12 20 p3a c3 vbp}
        {xmp0d pfet_01v8 12 20 p0c vbp vbp}
        {xdp3 pfet_01v8 12 20 vdd vdd vdd}
        {xmpd pfet_01v8 1.5 20 vdd dt vbp}
        {xcdc pfet_01v8 10 10 vdd vdd dt}
        {xenp pfet_01v8 0.42 1 vdd enb en}
        {xilp pfet_01v8 0.42 4 vdd dtb dt}
        {xcdt pfet_01v8 0.42 0.5 vdd dt en}
        {xcp pfet_01v8 0.42 0.5 vdd vbp en}
        {xcd4 pfet_01v8 0.42 0.5 vdd d4 en}
    }
    set lo2 {
        {xmc4 nfet_03v3_nvt 0.84 0.9 vbp d4 vz 62}
        {xmkh nfet_01v8 1 20 ks vbp dt}
        {xmks nfet_01v8 0.42 0.5 vss ks en}
        {xmsb nfet_01v8 0.42 0.5 g3 bo dt}
        {xmn1 nfet_01v8 4 2 vz y y}
        {xmsw nfet_01v8 2 0.5 vss s en}
        {xenn nfet_01v8 0.42 1 vss enb en}
        {xiln nfet_01v8 0.42 4 vss dtb dt}
        {xmlat nfet_01v8 0.42 4 vss dt dtb}
        {xcz nfet_01v8 0.42 0.5 vss vz enb}
        {xcy nfet_01v8 0.42 0.5 vss y enb}
        {xcg nfet_01v8 0.42 0.5 vss g3 enb}
        {xccy nfet_01v8 0.42 0.5 vss cy enb}
        {xcc3 nfet_01v8 0.42 0.5 vss c3 enb}
    }
    # Bands 3-7: the self-cascode, one native stack a band, each with a dummy finger at either
    # end, all centred on one vertical line: M1 (140 segments, x to s) in the middle, M2 (590, y
    # to x) in stacks of 147, 148, 148 and 147, two above and two below it, so M1's and M2's
    # centroids coincide
    set nat {
        {xm2a nfet_03v3_nvt 0.84 0.9 y m2a vz 149}
        {xm2b nfet_03v3_nvt 0.84 0.9 m2a m2b vz 150}
        {xm1 nfet_03v3_nvt 0.84 0.9 x s vz 142}
        {xm2c nfet_03v3_nvt 0.84 0.9 m2b m2c vz 150}
        {xm2d nfet_03v3_nvt 0.84 0.9 m2c x vz 149}
    }
    set xmax 0
    set y 0
    set natc 0
    foreach {up lo} [list $up1 $lo1 $up2 $lo2] {
        lassign [lay_row $up 0] ue un ux
        lassign [lay_row $lo 0] le ln lx
        if {"vdd" ni $un} { lappend un vdd }
        if {"vss" ni $ln} { lappend ln vss }
        set y [band $y $ue $le $un $ln]
        set y [expr {$y - 1.2}]
        set xmax [expr {max($xmax, $ux, $lx)}]
        set natc [expr {max($natc, $ux/2.0)}]
    }
    foreach e $lo2 { if {[lindex $e 7] ne ""} { nat_ends [lindex $e 0] [lindex $e 3] } }
    # a native band has no upper row: its first track stands 0.4 um under the row above it (only
    # that row's rings and diffusions are there, nothing on metal2 or metal3) and its stack 0.5 um
    # under its last track
    set y [expr {$y + 1.2}]
    foreach e $nat {
        lassign [lay_row [list $e] 0 $natc] le ln lx
        lappend ln vss
        set y [band [expr {$y + 0.1}] {} $le {} $ln 0.5]
        set xmax [expr {max($xmax, $lx)}]
        nat_ends [lindex $e 0] [lindex $e 3]
    }
    finish 0 $xmax {vdd vss en vz vbp} {vz}
    unset ::own_well ::ring_net
    save lahtik_bias
    gds write lahtik_bias.gds
}

# ===========================================================================================
# lahtik_vccs: M13 and its replicas Mf, Mg common-centroid, M16's string folded into stacks
# (spice/lahtik_vccs.spice)
# ===========================================================================================
# Band 1: the copies of vbp (xif, xpt) side by side, the load mirror (xla, xlb) side by side; in
# the lower row the pair (xma std 32/8, xmb lvt 8/8) side by side in the same orientation, the
# tail mirror (xtt, xtd), Ms and Mg's sink (xgs2, xgs). xma, one W=32 finger as in the schematic
# (the kit bins on the finger's width), makes that row 34 um tall; the small devices go to band 2
# so that the leaf is no wider than band 1's upper row.
# Band 2: the six W=6 native strings of M13, Mf and Mg (eight segments each on one diffusion,
# no dummy fingers: see below) in a 2 x 3 common-centroid array, f 13 g over g 13 f, with a one-finger
# W=6 native dummy at each end of both rows: Mf's, Mg's and M13's centroids all sit at the array's
# centre, and every string has native strings of the same size on its sides. The switch, the
# inverter and the clamps follow in the lower row. vc and ic have a track in the upper channel
# only, reached by both of M13's strings through one line each.
# Bands 3-4: M16, one string of W=0.84 L=0.9 native segments (the count is `m16_segs` at the top
# of draw_vccs, 160-180 as the frequency is placed), folded into the fewest stacks no wider than
# band 1's upper row (three of 53-60 for 160-180; counts differ by one at most), each with a dummy
# finger at either end, all centred on one vertical line: the first two stacks as band 3's upper
# and lower rows, the third as band 4's lower row (four would fill both its rows). The string runs
# s -> m16n1 -> m16n2 -> b, the stacks turned in turn (left pad s, right pad m16n1 | right pad
# m16n1, left pad m16n2 | left pad m16n2, right pad b), so each joint's two lines stand at the same
# end. One string: no second string to match; a linear gradient shifts every segment of it, and
# g16 is the value at the stacks' centre.
proc draw_vccs {} {
    global devbox
    # M16's segments (spice/lahtik_vccs.spice: 17 groups of ten, 170): the one number that places the
    # frequency; any count from 160 to 180, a multiple of ten or not
    set m16_segs 170
    load lahtik_vccs -silent
    set up1 {
        {xif pfet_01v8 3 20 vdd fc vbp}
        {xpt pfet_01v8 3 20 vdd td vbp}
        {xla pfet_01v8 4 16 vdd da da}
        {xlb pfet_01v8 4 16 vdd vgx da}
        {xifc pfet_01v8_lvt 2 1 fc d vbp}
        {xip pfet_01v8 0.42 0.5 vdd enb en}
    }
    set lo1 {
        {xma nfet_01v8 32 8 p da vz}
        {xmb nfet_01v8_lvt 8 8 p vgx vgx}
        {xtt nfet_01v8 2 8 vss p td}
        {xtd nfet_01v8 2 8 vss td td}
        {xms nfet_01v8_lvt 4 8 vss b d}
        {xgs2 nfet_01v8 1 10 vss gsm td}
        {xgs nfet_01v8 1 10 gsm vg16 td}
    }
    # the replicas: {name type w l s d g nf}, eight segments, no dummy end fingers: a W=6 dummy
    # finger is a 25 fF MOS capacitor on its string's end node (ic, s, vg16, gd, b, d), and the
    # two on ic slowed the oscillator by 2 % (docs/failures.md); every string has the same ends,
    # so their edges shift M13, Mf and Mg alike
    set ::nat_plain {xmfa xm13a xmga xmgb xm13b xmfb}
    set up2 {
        {xdu0 nfet_03v3_nvt 6 0.9 vss vss vss}
        {xmfa nfet_03v3_nvt 6 0.9 b d vss 8}
        {xm13a nfet_03v3_nvt 6 0.9 s ic vc 8}
        {xmga nfet_03v3_nvt 6 0.9 vg16 gd vgx 8}
        {xdu1 nfet_03v3_nvt 6 0.9 vss vss vss}
    }
    set lo2 {
        {xdl0 nfet_03v3_nvt 6 0.9 vss vss vss}
        {xmgb nfet_03v3_nvt 6 0.9 vg16 gd vgx 8}
        {xm13b nfet_03v3_nvt 6 0.9 s ic vc 8}
        {xmfb nfet_03v3_nvt 6 0.9 b d vss 8}
        {xdl1 nfet_03v3_nvt 6 0.9 vss vss vss}
        {xge nfet_01v8 1 0.5 vdd gd en}
        {xin nfet_01v8 0.42 0.5 vss enb en}
        {xcs nfet_01v8 0.42 0.5 vss s enb}
        {xcb nfet_01v8 0.42 0.5 vss b enb}
        {xcd nfet_01v8 0.42 0.5 vss d enb}
        {xct nfet_01v8 0.42 0.5 vss td enb}
        {xcx nfet_01v8 0.42 0.5 vss vgx enb}
        {xcg nfet_01v8 0.42 0.5 vss vg16 enb}
    }
    lassign [lay_row $up1 0] ue un ux
    lassign [lay_row $lo1 0] le ln lx
    set xmax [expr {max($ux, $lx)}]
    set xc [expr {$xmax/2.0}]
    if {"vss" ni $un} { lappend un vss }
    set y [band 0 $ue $le $un $ln]
    set y [expr {$y - 1.2}]
    # the replicas' band: vc (M13's gate, the capacitor's node) with an empty slot either side
    # (both rows from x = 0: the array's columns line up; the switch, the inverter and the clamps
    # follow in the lower row)
    lassign [lay_row $up2 0] ue un ux
    lassign [lay_row $lo2 0] le ln lx
    # M13's two strings stand in the same column, so their s, vc and ic lines share one x: the
    # lower string's run straight on to the upper channel's tracks, and vc (the capacitor's node)
    # and ic (the comparator's input) need no track in the lower channel and no spine; s, vc and
    # ic at the bottom of the upper channel, an empty slot either side of vc and ic
    set rest {}
    foreach n $un { if {$n ni {vc ic s}} { lappend rest $n } }
    set un [concat $rest s - vc - ic]
    set rest {}
    foreach n $ln { if {$n ni {vc ic s}} { lappend rest $n } }
    set ln [concat - $rest]
    set y [band $y $ue $le $un $ln]
    set y [expr {$y - 1.2}]
    set xmax [expr {max($xmax, $ux, $lx)}]
    foreach e [concat $up2 $lo2] { if {[lindex $e 7] ne ""} { nat_strap [lindex $e 0] [lindex $e 3] } }
    # M16: the fewest stacks (K) whose widest (ceil(N/K) segments and two dummy fingers) is no
    # wider than band 1's upper row; stack k (0..K-1) joins node k to node k+1 (s, m16n1, ..., b),
    # even stacks with node k on their left pad, odd ones on their right
    set nmax [expr {int(floor(([lindex [lay_row $up1 0] 2] - 1.34)/1.19)) - 2}]
    set k [expr {($m16_segs + $nmax - 1)/$nmax}]
    set nodes [list s]
    for {set i 1} {$i < $k} {incr i} { lappend nodes m16n$i }
    lappend nodes b
    set stacks {}
    for {set i 0} {$i < $k} {incr i} {
        # the first (N mod K) stacks take one segment more
        set ns [expr {$m16_segs/$k + ($i < $m16_segs % $k ? 1 : 0)}]
        set na [lindex $nodes $i]; set nb [lindex $nodes [expr {$i+1}]]
        if {$i % 2} { lassign [list $nb $na] na nb }
        lappend stacks [list xm16s$i nfet_03v3_nvt 0.84 0.9 $na $nb vg16 [expr {$ns + 2}]]
    }
    # two stacks a band (upper and lower row), the last band's upper row empty if K is odd
    if {$k % 2} { set stacks [linsert $stacks end-1 {}] }
    foreach {eu el} $stacks {
        set ue {}; set un {}
        if {$eu ne {}} {
            lassign [lay_row [list $eu] 0 $xc] ue un ux
            lappend un vss
            set xmax [expr {max($xmax, $ux)}]
        }
        lassign [lay_row [list $el] 0 $xc] le ln lx
        lappend ln vss
        set y [band $y $ue $le $un $ln]
        set y [expr {$y - 1.2}]
        set xmax [expr {max($xmax, $lx)}]
        foreach e [list $eu $el] { if {$e ne {}} { nat_ends [lindex $e 0] [lindex $e 3] } }
    }
    finish 0 $xmax {vdd vss en vbp vc vz ic vg16} {vc} {} {b d vgx td s p da gd fc enb gsm}
    unset ::nat_plain
    save lahtik_vccs
    gds write lahtik_vccs.gds
}

# ===========================================================================================
# lahtik_osc: the six leaves in two rows about a channel of metal3 lines, one a net
# (spice/lahtik_osc.spice). Drawn from the leaves' cells (build/layout/LEAF.mag, drawn first).
# Each leaf port's own metal3 track (but ic's and out's in the lower row, `osc_direct`, which go
# straight up from their labels) runs on past its leaf's nearer side edge (a leaf's tracks each
# have a height of their own, so the run crosses no other net's metal3), to a via3 in the gap
# beside the leaf; a metal4 line runs from there down (upper row) or up (lower row) to the net's
# line in the channel, with a via3 onto it. The leaves use no metal above metal3, so the metal4
# lines cross them and the channel's other lines freely; no two metal4 lines share an x where
# their heights overlap. The channel's order keeps the full swings (out, clk) apart from the
# timing node vc and the comparator's input ic, with the rails between them. Ports of the top
# (vdd vss en trim0..trim5 clk) are labelled on their channel lines at the left end.
# ===========================================================================================
# Leaves' ports stand near their tops, so a lower-row leaf (top at the channel) has short metal4
# lines and an upper-row leaf upright would have lines its own height long: the upper row's
# capacitor is drawn **upside down** (`osc_invert`), so that vc's port faces the channel (upright,
# vc's metal4 line ran 176 um beside the capacitor's vdd, vss and trim lines: 84 fF of the top's on
# vc, 1.7 % of the period at ss; design failures 54). The comparator's input ic and its output
# out (every fF on ic is decision time: 0.18 % of the frequency a fF at ss, code 0; design failures
# 40, 48, 54) are in the lower row; the reference (static nets) above. The lower row is vccs
# (mirrored), cmst (upside down), buf, steer (mirrored): vccs's ic port stands at its far side
# (its M13 array, 71 um below its top) and steer's out at its far end; mirrored, each faces the
# comparator or the buffer across a gap. **ic is a bridge** (`osc_bridge`): one metal4 line from
# vccs's ic port (a via3 on its track at the label) across the gap to cmst's, at one height, with no
# channel line (on metal3, in the ports' own track slots, it carried 5.7 fF of the top's): cmst,
# upside down, has its ic port 61 um below its top, and is dropped 9 um so that the two ports stand
# level. Before, ic went up 82 um from vccs and 26 um from cmst to a channel line: 15 fF of the
# top's on ic, 2.7 % of the frequency at ss, code 0.
set osc_rows {{lahtik_cap lahtik_bias} {lahtik_vccs lahtik_cmst lahtik_buf lahtik_steer}}
# leaves mirrored left to right (Magic's sideways) and upside down (upsidedown), each about its
# bounding box
set osc_flip {lahtik_vccs lahtik_steer}
set osc_invert {lahtik_cap lahtik_cmst}
# nets whose ports in the lower row go straight up to the channel on metal4 from their label (a
# via3 on the port's own track), with no metal3 run to the leaf's side
set osc_direct {out}
# nets of two neighbouring lower-row leaves joined by one metal4 line at their ports' height; the
# later leaf is dropped by the difference of the two ports' heights
set osc_bridge {ic}
# ("-": an empty slot, beside vc and out: lines at the 0.7 um pitch coupled some 60 fF into each
# of ic and out)
set osc_lines {trim5 trim4 trim3 trim2 trim1 trim0 en vz vbp vg16 - vc - vdd - - vss - - out - - clk}
array set osc_rename {lahtik_buf,in out}
# via3 (0.32 contact area) with a metal4 pad of 0.36 and a metal3 pad 0.44 along the track (metal3
# beyond the contact area by 0.06 in one direction: via3.5)
proc via3 {x y} {
    rect metal3 [expr {$x-0.22}] [expr {$y-0.18}] [expr {$x+0.22}] [expr {$y+0.18}]
    rect metal4 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a leaf's bounding box and ports, in um of its own cell: {llx lly urx ury} {name x y ...}
proc leaf_ports {leaf} {
    # a leaf is drawn when its draw proc has written its GDS (a .mag alone may be an empty cell)
    if {![file exists $leaf.gds]} { error "lahtik_osc: $leaf is not drawn (no $leaf.gds)" }
    load $leaf
    select top cell
    set bb {}
    foreach v [box values] { lappend bb [expr {$v*0.005}] }
    set ports {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set n [port $i name]
        findlabel $n
        lassign [box values] x1 y1 x2 y2
        lappend ports $n [expr {($x1+$x2)*0.0025}] [expr {($y1+$y2)*0.0025}]
    }
    return [list $bb $ports]
}
proc draw_osc {} {
    global osc_rows osc_lines osc_rename osc_flip osc_invert osc_direct osc_bridge
    foreach row $osc_rows {
        foreach leaf $row {
            set info($leaf) [leaf_ports $leaf]
            # a mirrored leaf (flipped about its bounding box's centre): its ports at llx + urx - x;
            # one upside down: at lly + ury - y
            lassign $info($leaf) bb ports
            lassign $bb llx lly urx ury
            set pm {}
            foreach {p px py} $ports {
                if {$leaf in $osc_flip} { set px [expr {$llx + $urx - $px}] }
                if {$leaf in $osc_invert} { set py [expr {$lly + $ury - $py}] }
                lappend pm $p $px $py
            }
            set info($leaf) [list $bb $pm]
        }
    }
    load lahtik_osc
    # the channel: one line a net at 0.7 um pitch, from y = 0 down
    set n [llength $osc_lines]
    set i 0
    foreach net $osc_lines { if {$net ne "-"} { set line($net) [expr {-0.7*$i}] }; incr i }
    set ch_top 2.0
    set ch_bot [expr {-0.7*($n-1) - 2.0}]
    set verts {}
    set x0 0.0
    foreach row $osc_rows up {1 0} {
        set x $x0
        foreach leaf $row {
            lassign $info($leaf) bb ports
            lassign $bb llx lly urx ury
            set cx [expr {($llx+$urx)/2.0}]
            set nl 0; set nr 0
            foreach {p px py} $ports { if {$px < $cx} { incr nl } else { incr nr } }
            # the left gap holds its ports' via3s and lines, 0.7 um apart, 1.5 um from either side
            set gl [expr {$nl ? 3.0 + 0.7*($nl+3) : 0.0}]
            set gr [expr {3.0 + 0.7*($nr+3)}]
            set X [expr {$x + $gl}]
            set Y [expr {$up ? $ch_top + 3.0 : $ch_bot - 3.0 - ($ury - $lly)}]
            # a bridge's later leaf: dropped so that its port stands level with the earlier one's
            # (bridges are kept by net, as the ports' loop below keeps them, so a renamed port counts)
            foreach {p px py} $ports {
                set net [expr {[info exists osc_rename($leaf,$p)] ? $osc_rename($leaf,$p) : $p}]
                if {!$up && $net in $osc_bridge && [info exists bridge($net)]} {
                    set drop [expr {$Y - $lly + $py - [lindex $bridge($net) 1]}]
                    if {$drop < 0} { error "lahtik_osc: $leaf port $p stands below its bridge's other end" }
                    set Y [expr {$Y - $drop}]
                }
            }
            box [um $X] [um $Y] [um $X] [um $Y]
            getcell $leaf
            if {$leaf in $osc_flip} { sideways }
            if {$leaf in $osc_invert} { upsidedown }
            set ox [expr {$X - $llx}]; set oy [expr {$Y - $lly}]
            set kl 0; set kr 0
            foreach {p px py} $ports {
                set net [expr {[info exists osc_rename($leaf,$p)] ? $osc_rename($leaf,$p) : $p}]
                set ax [expr {$ox + $px}]; set ay [expr {$oy + $py}]
                if {!$up && $net in $osc_bridge} {
                    # the bridge: the earlier end is kept; the later draws the one metal4 line
                    # between via3s on the two ports' tracks
                    if {![info exists bridge($net)]} { set bridge($net) [list $ax $ay]; continue }
                    lassign $bridge($net) bx by
                    if {abs($by - $ay) > 0.001} { error "lahtik_osc: the bridge $net is not level ($by, $ay)" }
                    via3 $bx $by
                    via3 $ax $ay
                    rect metal4 [expr {min($bx,$ax)}] [expr {$ay-0.15}] [expr {max($bx,$ax)}] [expr {$ay+0.15}]
                    set bridged($net) [list [expr {min($bx,$ax)}] [expr {max($bx,$ax)}] $ay]
                    continue
                }
                if {![info exists line($net)]} { error "lahtik_osc: $leaf port $p has no channel line" }
                set yl $line($net)
                if {!$up && $net in $osc_direct} {
                    # straight up from the label
                    set vx $ax
                } elseif {$px < $cx} {
                    set vx [expr {$X - 1.5 - 0.7*$kl}]; incr kl
                    rect metal3 [expr {$vx-0.22}] [expr {$ay-0.18}] $ax [expr {$ay+0.18}]
                } else {
                    set vx [expr {$ox + $urx + 1.5 + 0.7*$kr}]; incr kr
                    rect metal3 $ax [expr {$ay-0.18}] [expr {$vx+0.22}] [expr {$ay+0.18}]
                }
                set ya [expr {min($ay,$yl)}]; set yb [expr {max($ay,$yl)}]
                # no other metal4 line within 0.7 um in x where the heights overlap
                foreach v $verts {
                    lassign $v ux uya uyb
                    if {abs($ux - $vx) < 0.69 && $uya < $yb + 0.5 && $ya < $uyb + 0.5} {
                        error "lahtik_osc: metal4 lines of $leaf $p and another meet at x = $vx"
                    }
                }
                lappend verts [list $vx $ya $yb]
                via3 $vx $ay
                via3 $vx $yl
                rect metal4 [expr {$vx-0.15}] $ya [expr {$vx+0.15}] $yb
                lappend reach($net) $vx
            }
            set x [expr {$X + ($urx - $llx) + $gr}]
        }
    }
    # a bridge's metal4 line: no metal4 line of another net within 0.7 um of it
    foreach net $osc_bridge {
        if {![info exists bridged($net)]} { error "lahtik_osc: the bridge $net has no second end" }
        lassign $bridged($net) xa xb yb
        foreach v $verts {
            lassign $v ux uya uyb
            if {$ux > $xa - 0.7 && $ux < $xb + 0.7 && $uya < $yb + 0.7 && $yb < $uyb + 0.7} {
                error "lahtik_osc: a metal4 line at x = $ux meets the bridge $net"
            }
        }
        lassign $bridge($net) bx by
        tag $net $bx $by
    }
    # the channel's lines, each from its first via3 to its last (the top's ports from x = -2)
    foreach net $osc_lines {
        if {$net eq "-"} continue
        if {![info exists reach($net)]} { error "lahtik_osc: net $net reaches no leaf" }
        set xa [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.22}]
        # at least 0.72 um long (met3.6, as a leaf's tracks)
        set xb [expr {max([tcl::mathfunc::max {*}$reach($net)] + 0.22, $xa + 0.72)}]
        set port [expr {$net in {vdd vss en clk trim0 trim1 trim2 trim3 trim4 trim5}}]
        if {$port} { set xa [expr {min($xa, -2.0)}] }
        rect metal3 $xa [expr {$line($net)-0.18}] $xb [expr {$line($net)+0.18}]
        # the top's ports get a port, inner nets a label (so the extracted netlist keeps their names)
        if {$port} { pin $net [expr {$xa + 0.18}] $line($net) } else { tag $net [expr {$xa + 0.18}] $line($net) }
    }
    save lahtik_osc
    gds write lahtik_osc.gds
}

# LAHTIK_LEAVES (make layout LEAVES="lahtik_cap ..."): draw only these leaves (a planted fault's
# copy draws only its own; the capacitor alone takes about a minute)
set leaves {lahtik_cap lahtik_steer lahtik_buf lahtik_bias lahtik_vccs lahtik_cmst lahtik_osc}
if {[info exists ::env(LAHTIK_LEAVES)] && [string trim $::env(LAHTIK_LEAVES)] ne ""} { set leaves $::env(LAHTIK_LEAVES) }
foreach leaf $leaves {
    if {[catch {draw_[string range $leaf 7 end]} err]} { puts "LAYOUT ERROR: $err\n$::errorInfo"; quit -noprompt }
    puts "LAYOUT $leaf drawn"
}
# the generator's device cells too, so that a later run of lahtik_osc alone (LEAVES=lahtik_osc) can
# load each leaf's .mag whole (in this run it finds them in memory)
writeall force
quit -noprompt
