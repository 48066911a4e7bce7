# gilbert_core: the drawn Gilbert core of the Bielt mixer (schematic src/gilbert_core.sp).
# Run by `make layout` from build/layout; writes gilbert_core.gds there and quits.
#
# Floorplan (um, origin at the centre of the core):
#
#        IF buses (M4) ifn, ifp                     } top half: the a units
#        LO buses (M2) lop, lon                     }
#   D    M3a M4a  (csp)     (csn)  M5a M6a    D     } quad row
#        ---------- p+ tap strip ----------         }
#   D       M1a  (rfp)        (rfn)  M2a        D   } Gm row
#        Rdega (sp-rdm)    |    Rdegb (rdm-sn)      band: M4 tracks cross here
#   D       M2b  (rfn)        (rfp)  M1b        D   } bottom half: the top half
#        ---------- p+ tap strip ----------         } turned through 180 degrees,
#   D    M6b M5b  (csn)     (csp)  M4b M3b    D     } the b units (D: dummy)
#        LO and IF buses                            }
#   all inside a p+ tap ring on vss.
#
# Matching: the b half is the a half turned about the centre, so each device's two units
# sit on a diagonal (M1a top left, M1b bottom right; M2a top right, M2b bottom left) and
# every device's centroid is the centre: a gradient along x or y cancels in every pair
# (cross-coupled quad). Left and right are mirror images with the p and n nets exchanged
# (M1<->M2, M3<->M6, M4<->M5: rfp<->rfn, csp<->csn, lop<->lon), so the RF, LO and cs
# routes are mirrored pairs. Dummies close the ends of each row, as in the schematic.
# The two Rdeg halves are mirror images on the centre line, each between a Gm row above
# and below. Layers: M1 device strips and gate straps, M2 device straps and LO buses,
# M3 verticals, M4 horizontals (band tracks and IF buses).

snap internal

# ---- devices from the kit's generators, one cell each ----------------------------------
# Cells live only in memory and in the GDS: a .mag left by an older run would be loaded
# and painted over, so any is removed first and none is saved.
proc gen {cell proc params} {
    file delete -force $cell.mag
    load $cell
    box values 0 0 0 0
    sky130::$proc $params
}
set nd [sky130::sky130_fd_pr__nfet_01v8_defaults]
set ld [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
set rd [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
# Gm unit: 26 fingers of 4 um (W=104); own guard ring off, the core has one. The
# generator's even strips (its "drain", our source sp/sn) get mcon and M1 on their lower
# 40 % only, the odd strips (our drain csp/csn) on their upper 40 %: the drain and source
# M1 strips then no longer face each other, which took csp-sp from 46 fF to 23 fF
# (extracted) and gave back 0.16 dB of gain at tt; li still runs the whole strip.
gen gc_gm  sky130_fd_pr__nfet_01v8_draw \
    [dict merge $nd {w 4 l 0.15 nf 26 guard 0 viadrn +40 viasrc -40}]
# quad unit: 4 fingers of 5 um (W=20), LVT; the same split of the strips' M1 (45 %)
# keeps csp/csn away from the IF drains
gen gc_sw  sky130_fd_pr__nfet_01v8_lvt_draw \
    [dict merge $ld {w 5 l 0.15 nf 4 guard 0 viadrn +45 viasrc -45}]
# one-finger dummies of each row's finger
gen gc_dgm sky130_fd_pr__nfet_01v8_draw     [dict merge $nd {w 4 l 0.15 nf 1 guard 0}]
gen gc_dsw sky130_fd_pr__nfet_01v8_lvt_draw [dict merge $ld {w 5 l 0.15 nf 1 guard 0}]
# Rdeg half: res_high_po W=20 L=1.75 (the 5p73 generator draws any width; extracted
# as the generic sky130_fd_pr__res_high_po)
gen gc_rdeg sky130_fd_pr__res_high_po_5p73_draw [dict merge $rd {w 20 l 1.75 guard 0}]

load gilbert_core
box values 0 0 0 0

# ---- drawing helpers: coordinates in um, in the frame of the half being drawn ----------
# S = 1 draws the top half as written; S = -1 turns it through 180 degrees (bottom half).
set S 1
proc xy {x y} { global S; return [list [expr {$S*$x}] [expr {$S*$y}]] }
proc setbox {x1 y1 x2 y2} {
    lassign [xy $x1 $y1] a b; lassign [xy $x2 $y2] c d
    set xa [expr {min($a,$c)}]; set xb [expr {max($a,$c)}]
    set ya [expr {min($b,$d)}]; set yb [expr {max($b,$d)}]
    box values [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
}
proc R {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
# vias through the kit's helpers (they add the metal enclosures)
proc V1 {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via1_draw }
proc V2 {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via2_draw }
proc V3 {x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; sky130::via3_draw }
proc place {cell x y} {
    global S
    lassign [xy $x $y] a b
    set o [expr {$S > 0 ? 0 : 180}]
    getcell $cell $o child 0 0 parent [format %.3fum $a] [format %.3fum $b]
}

set P 0.48                   ;# finger pitch of both generators at L=0.15
set yG 6.5                   ;# Gm row centre (half frame)
set yQ 13.2                  ;# quad row centre
set xG 11.0                  ;# Gm unit centres at -xG (p side) and +xG (n side)
set xQ {-12.6 -9.4 9.4 12.6} ;# quad units M3 M4 M5 M6 (half a; half b turned)

# Gm unit at (xc, yG): the generator puts its poly contacts alternately top and bottom
# (L < 0.26), so a poly bar on top ties all fingers, and M1 straps join the contacts on
# both sides (which also gives each small contact pad its minimum M1 area); RF comes in
# from the bottom strap, facing the band. Outer and even strips are the source (sp/sn, 14),
# odd strips the drain (csp/csn, 13), as ad/as in the schematic. Source strap (M2) in
# the lower half of the diffusion, drain strap in the upper, each via1 on its strips.
proc gm_unit {xc} {
    global P yG
    R poly [expr {$xc-6.165}] [expr {$yG+2.11}] [expr {$xc+6.165}] [expr {$yG+2.44}]
    R m1   [expr {$xc-6.145}] [expr {$yG-2.39}] [expr {$xc+6.145}] [expr {$yG-2.16}]
    R m1   [expr {$xc-6.145}] [expr {$yG+2.16}] [expr {$xc+6.145}] [expr {$yG+2.39}]
    for {set k 0} {$k <= 26} {incr k} {
        set x [expr {$xc + ($k-13)*$P}]
        if {$k % 2 == 0} {
            V1 [expr {$x-0.13}] [expr {$yG-1.75}] [expr {$x+0.13}] [expr {$yG-0.35}]
        } else {
            V1 [expr {$x-0.13}] [expr {$yG+0.35}] [expr {$x+0.13}] [expr {$yG+1.75}]
        }
    }
    R m2 [expr {$xc-6.42}] [expr {$yG-1.8}] [expr {$xc+6.42}] [expr {$yG-0.3}]
    R m2 [expr {$xc-5.94}] [expr {$yG+0.3}] [expr {$xc+5.94}] [expr {$yG+1.8}]
}

# quad unit at (xc, yQ): poly bar at the bottom (towards the Gm row), M1 gate straps on
# both sides; the top one rises to the LO buses. Outer and middle strips the source (csp/csn), the other two
# the drain (IF). The source strap (M2) is drawn per pair, the drain strap per unit.
proc sw_unit {xc} {
    global P yQ
    R poly [expr {$xc-0.885}] [expr {$yQ-2.94}] [expr {$xc+0.885}] [expr {$yQ-2.61}]
    R m1   [expr {$xc-0.865}] [expr {$yQ+2.66}] [expr {$xc+0.865}] [expr {$yQ+2.89}]
    R m1   [expr {$xc-0.865}] [expr {$yQ-2.89}] [expr {$xc+0.865}] [expr {$yQ-2.66}]
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$xc + ($k-2)*$P}]
        if {$k % 2 == 0} {
            V1 [expr {$x-0.13}] [expr {$yQ-2.25}] [expr {$x+0.13}] [expr {$yQ-0.35}]
        } else {
            V1 [expr {$x-0.13}] [expr {$yQ+0.35}] [expr {$x+0.13}] [expr {$yQ+2.25}]
        }
    }
    R m2 [expr {$xc-0.66}] [expr {$yQ+0.3}] [expr {$xc+0.66}] [expr {$yQ+2.3}]
}

# LO buses (M2) above the quad row, IF buses (M4) above them; full width in both halves so
# that the halves and the two sides load lop and lon alike.
set yLOP {16.6 17.0}
set yLON {17.4 17.8}
set yIFN {18.3 18.9}
set yIFP {19.3 19.9}

# ---- one half ---------------------------------------------------------------------------
proc half {} {
    global P yG yQ xG xQ yLOP yLON yIFN yIFP
    # devices: Gm units, quad units, dummies at the row ends (0.3 um diffusion gap)
    place gc_gm [expr {-$xG}] $yG
    place gc_gm $xG $yG
    foreach x $xQ { place gc_sw $x $yQ }
    place gc_dgm -18.07 $yG
    place gc_dgm  18.07 $yG
    place gc_dsw -14.39 $yQ
    place gc_dsw  14.39 $yQ

    gm_unit [expr {-$xG}]
    gm_unit $xG
    foreach x $xQ { sw_unit $x }
    # quad source straps: M3/M4 share csp, M5/M6 share csn
    R m2 -13.74 [expr {$yQ-2.3}] -8.26 [expr {$yQ-0.3}]
    R m2   8.26 [expr {$yQ-2.3}]  13.74 [expr {$yQ-0.3}]
    # csp / csn: Gm drain strap straight up into the quad source strap (M2, 3 um wide,
    # 2.6 um long: the shortest and least capacitive path on the cs nodes)
    R m2 -12.5 [expr {$yG+1.5}] -9.5 [expr {$yQ-2.0}]
    R m2   9.5 [expr {$yG+1.5}]  12.5 [expr {$yQ-2.0}]

    # p+ tap strip between the Gm and quad rows (psd, li, M1), joined to the ring
    R psd -21.8 9.35 21.8 9.85
    R psc -21.5 9.515 21.5 9.685
    R li  -22.27 9.43 22.27 9.77
    R mcon -21.4 9.515 21.4 9.685
    R m1  -22.3 9.45 22.3 9.75
    # dummies: strips and gate tied in M1 at both ends and taken to the tap strip
    foreach xd {-18.07 18.07} {
        R m1 [expr {$xd-0.355}] [expr {$yG+1.9}] [expr {$xd+0.355}] 9.75
        R m1 [expr {$xd-0.355}] [expr {$yG-2.39}] [expr {$xd+0.355}] [expr {$yG-1.9}]
    }
    foreach xd {-14.39 14.39} {
        R m1 [expr {$xd-0.355}] 9.45 [expr {$xd+0.355}] [expr {$yQ-2.4}]
        R m1 [expr {$xd-0.355}] [expr {$yQ+2.4}] [expr {$xd+0.355}] [expr {$yQ+2.89}]
    }

    # LO: each quad gate strap rises in M1 to its bus (via1); the lon stubs pass under
    # the lop bus. M3, M5 on lop; M4, M6 on lon.
    R m2 -20.25 [lindex $yLOP 0] 20.25 [lindex $yLOP 1]
    R m2 -20.25 [lindex $yLON 0] 20.25 [lindex $yLON 1]
    foreach x $xQ net {lop lon lop lon} {
        if {$net eq "lop"} { set yb $yLOP } else { set yb $yLON }
        set ym [expr {([lindex $yb 0]+[lindex $yb 1])/2.0}]
        R m1 [expr {$x-0.2}] [expr {$yQ+2.7}] [expr {$x+0.2}] [expr {[lindex $yb 1]+0.05}]
        V1 [expr {$x-0.13}] [expr {$ym-0.13}] [expr {$x+0.13}] [expr {$ym+0.13}]
    }
    # IF: each quad drain strap goes up in M3 (via2) to its M4 bus (via3).
    # M3, M6 drain ifp; M4, M5 drain ifn.
    R m4 -21.2 [lindex $yIFN 0] 21.2 [lindex $yIFN 1]
    R m4 -21.2 [lindex $yIFP 0] 21.2 [lindex $yIFP 1]
    foreach x $xQ net {ifp ifn ifn ifp} {
        if {$net eq "ifp"} { set yb $yIFP } else { set yb $yIFN }
        set ym [expr {([lindex $yb 0]+[lindex $yb 1])/2.0}]
        V2 [expr {$x-0.15}] [expr {$yQ+0.8}] [expr {$x+0.15}] [expr {$yQ+2.0}]
        R m3 [expr {$x-0.2}] [expr {$yQ+0.8}] [expr {$x+0.2}] [lindex $yb 1]
        V3 [expr {$x-0.35}] [expr {$ym-0.23}] [expr {$x+0.35}] [expr {$ym+0.23}]
    }

    # Gate via stacks M1-M2-M3 under the Gm gate straps, where the RF verticals start:
    # rfp at x=-10.0 under M1 (this half's p unit), rfn at +11.2 under M2.
    foreach x {-10.0 11.2} {
        R m1 [expr {$x-0.2}] 3.55 [expr {$x+0.2}] [expr {$yG-2.16}]
        V1 [expr {$x-0.13}] 3.62 [expr {$x+0.13}] 3.88
        V2 [expr {$x-0.15}] 3.60 [expr {$x+0.15}] 3.90
    }
    # cs and s verticals start on the Gm drain and source straps
    foreach x {-14.8 16.0} { V2 [expr {$x-0.3}] [expr {$yG+0.5}] [expr {$x+0.3}] [expr {$yG+1.6}] }
    foreach x {-12.4 13.6} { V2 [expr {$x-0.3}] [expr {$yG-1.6}] [expr {$x+0.3}] [expr {$yG-0.5}] }
}

set S 1
half
set S -1
half
set S 1

# ---- the band: Rdeg halves and the crossings between the halves ----------------------
# Rdega (sp-rdm) on the left, Rdegb (rdm-sn) on the right, mirror images; their lower
# heads are the mid point rdm, joined in M1 across the centre line.
place gc_rdeg -11.0 0
place gc_rdeg  11.0 0
R m1 -1.1 -2.0 1.1 -1.5
# sp: M1a's source strap drops in M2 to Rdega's upper head; sn likewise from M2a to Rdegb
foreach {x1 x2} {-17.0 -15.8  -9.2 -8.0  8.0 9.2  15.8 17.0} {
    R m2 $x1 2.1 $x2 [expr {$yG-1.0}]
    V1 [expr {$x1+0.1}] 2.2 [expr {$x2-0.1}] 2.66
}

# Each net whose units sit on a diagonal crosses the band once: an M3 vertical from the
# top half's unit down to an M4 track, the track across the centre, and an M3 vertical up
# from the bottom half's unit (at -x). p tracks lie above the centre line, n tracks below,
# so each track is as long as its mirror partner to within 2.4 um and no verticals meet.
# cs and s routes are 0.8 um wide with multi-cut vias: the bleed and tail currents may
# cross the band to reach the port; the RF gate routes carry none and are 0.4 um.
#   net  x(top half)  width  track y            y where the top vertical starts
set band {
    csp  -14.8  0.8  {0.2 1.0}     8.1
    sp   -12.4  0.8  {1.3 2.1}     5.9
    rfp  -10.0  0.4  {2.4 2.8}     3.6
    csn   16.0  0.8  {-1.0 -0.2}   8.1
    sn    13.6  0.8  {-2.1 -1.3}   5.9
    rfn   11.2  0.4  {-2.8 -2.4}   3.6
}
foreach {net x w yt ys} $band {
    set hw [expr {$w/2.0}]
    set y0 [lindex $yt 0]; set y1 [lindex $yt 1]; set ym [expr {($y0+$y1)/2.0}]
    set xa [expr {abs($x)}]
    # top half vertical at x, bottom half vertical at -x
    R m3 [expr {$x-$hw}] $y0 [expr {$x+$hw}] $ys
    R m3 [expr {-$x-$hw}] -$ys [expr {-$x+$hw}] $y1
    R m4 [expr {-$xa-$hw}] $y0 [expr {$xa+$hw}] $y1
    set hv [expr {$w >= 0.8 ? 0.3 : 0.16}]
    V3 [expr {$x-$hv}] [expr {$ym-$hv}] [expr {$x+$hv}] [expr {$ym+$hv}]
    V3 [expr {-$x-$hv}] [expr {$ym-$hv}] [expr {-$x+$hv}] [expr {$ym+$hv}]
}

# ---- LO and IF between the halves: M3 verticals at the core's sides -------------------
# lop on the left, lon on the right (mirror pair); ifp left, ifn right. The IF links are
# 0.8 um wide with two-cut via3s: one half's quad current may cross them to the port.
R m3 -19.8 -17.0 -19.4 17.0
foreach s {1 -1} { V2 -19.75 [expr {$s*16.8-0.15}] -19.45 [expr {$s*16.8+0.15}] }
R m3 19.4 -17.8 19.8 17.8
foreach s {1 -1} { V2 19.45 [expr {$s*17.6-0.15}] 19.75 [expr {$s*17.6+0.15}] }
R m3 -21.2 -19.9 -20.4 19.9
foreach s {1 -1} { V3 -21.15 [expr {$s*19.6-0.23}] -20.45 [expr {$s*19.6+0.23}] }
R m3 20.4 -18.9 21.2 18.9
foreach s {1 -1} { V3 20.45 [expr {$s*18.6-0.23}] 21.15 [expr {$s*18.6+0.23}] }

# ---- p+ tap ring on vss around the core (psd, li, M1) ----------------------------------
set rx0 21.8; set rx1 22.4; set ry0 20.3; set ry1 20.9
foreach s {1 -1} {
    # left/right sides
    R psd [expr {$s*$rx0}] -$ry1 [expr {$s*$rx1}] $ry1
    R psc [expr {$s*($rx0+0.215)}] [expr {-$ry0}] [expr {$s*($rx1-0.215)}] $ry0
    R li  [expr {$s*($rx0+0.13)}] -$ry1 [expr {$s*($rx1-0.13)}] $ry1
    R mcon [expr {$s*($rx0+0.215)}] [expr {-$ry0}] [expr {$s*($rx1-0.215)}] $ry0
    R m1  [expr {$s*($rx0+0.1)}] -$ry1 [expr {$s*($rx1-0.1)}] $ry1
    # top/bottom sides
    R psd -$rx1 [expr {$s*$ry0}] $rx1 [expr {$s*$ry1}]
    R psc [expr {-$rx0}] [expr {$s*($ry0+0.215)}] $rx0 [expr {$s*($ry1-0.215)}]
    R li  -$rx1 [expr {$s*($ry0+0.13)}] $rx1 [expr {$s*($ry1-0.13)}]
    R mcon [expr {-$rx0}] [expr {$s*($ry0+0.215)}] $rx0 [expr {$s*($ry1-0.215)}]
    R m1  -$rx1 [expr {$s*($ry0+0.1)}] $rx1 [expr {$s*($ry1-0.1)}]
}

# ---- ports: labels on metal in the top cell -------------------------------------------
proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
port_label csp metal4 -0.3 0.4 0.3 0.8
port_label sp  metal4 -0.3 1.5 0.3 1.9
port_label rfp metal4 -0.3 2.45 0.3 2.75
port_label csn metal4 -0.3 -0.8 0.3 -0.4
port_label sn  metal4 -0.3 -1.9 0.3 -1.5
port_label rfn metal4 -0.3 -2.75 0.3 -2.45
port_label lop metal3 -19.75 -0.3 -19.45 0.3
port_label lon metal3 19.45 -0.3 19.75 0.3
port_label ifp metal4 -0.3 19.45 0.3 19.75
port_label ifn metal4 -0.3 18.45 0.3 18.75
port_label vss metal1 -22.25 -0.3 -21.95 0.3

select top cell
puts "gilbert_core bbox (internal units of 5 nm): [box values]"
gds write gilbert_core.gds
quit -noprompt
