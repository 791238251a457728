# Lahtik layout: Magic Tcl script that draws the leaves from the kit's device generators.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/lahtik_layout.tcl   (from the project's root; `make layout`)
# Writes build/layout/CELL.mag and CELL.gds for each drawn leaf. Nothing here is committed output.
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

set out [file normalize build/layout]
# the folder is this script's alone: every run draws from nothing
file delete -force $out
file mkdir $out
cd $out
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
    # ring metal on the channel side only: bottom for a top-row PMOS, top for a bottom-row NMOS
    if {$pol eq "p"} { set vt 0; set vb 100 } else { set vt 100; set vb 0 }
    magic::gencell sky130::$type $name w $w l $l nf 1 m 1 guard 1 topc $tc botc $bc \
        viagt $vt viagb $vb viagl 0 viagr 0 full_metal 1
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
    return [lindex $devbox($name) 2]
}

# tie PAD of a device to the track at height TY: via1 on the pad, metal2 to the track, via2
proc tie {p ty} {
    lassign $p x y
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
    foreach n $nets { set track($ch,$n) $y; set y [expr {$y - 0.7}] }
    return $y
}
proc track_wires {ch x1 x2 nets} {
    global track
    foreach n $nets { rect metal3 $x1 [expr {$track($ch,$n)-0.18}] $x2 [expr {$track($ch,$n)+0.18}] }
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

if {[catch {draw_buf} err]} { puts "LAYOUT ERROR: $err\n$::errorInfo"; quit -noprompt }
quit -noprompt
