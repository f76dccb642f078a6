# odtap_vcdl layout: the delay line of odtap (circuits/odtap_vcdl.spice with odtap_dcell), drawn by
# Magic in batch from the sky130A kit's own device generators (magic::gencell sky130::...), placed
# and wired by this script's own coordinates.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/odtap_vcdl.tcl        (make layout; writes build/layout/odtap_vcdl.gds)
#
# Floorplan (x to the right, y up; um)
#   One row: [end dummies] [cell 0 .. cell 9] [end dummies] [bias], every cell an instance of the
#   same odtap_dcell, same orientation, abutted at one pitch (21.24 um), so every hop sees the same
#   devices, wiring and neighbours; cell 0 (the input stage) and cell 9 (the dummy) give cells 1..8
#   the same neighbours on both sides, and the end dummies give cells 0 and 9 theirs.
#   Inside a cell (odtap_dcell), in columns, left to right: the starving pair, the starved
#   inverter, I1, I2 of half A, the dummy tap-load inverter, the two band switches of half A, then
#   the same for half B. NMOS devices in a bottom row (inner edges aligned at y = YN), PMOS in a top
#   row (inner edges at y = YP); every device in its own generator guard ring, the rings of
#   neighbours abutted and shared. Sources of the rail devices run straight out to the VSS rail
#   (metal1, bottom) and the VDD rail (metal1, top); wells and substrate are tied by the rings.
#   Between the rows, a channel: metal1 gate wires and metal2 drain links cross it vertically;
#   metal3 runs along the row in six tracks, from the NMOS side: in the channel the signal track
#   (the cell's nodes IN, XA, YA, M, XB, YB, OUT, one segment each from a drain to the next gate),
#   a VSS shield and VBN; over the PMOS row's inner edge VBP (on the starving PMOS's gate
#   contacts), then B0 and B1, which the band switches' gate wires reach through their PMOS-free
#   columns. VBN lies between the VSS shield and VBP, apart from every signal; B0 and B1 are static.
#   Band capacitors: each half's two MIM capacitors (B1's, 3.1 x 3.1, low; B0's, 2.19 x 2.19, above
#   it) sit over the NMOS row, right above the half's two band switches; each switch's drain drops
#   in metal2 straight onto its capacitor's bottom plate (metal3), so the switch sits at the bottom
#   plate as in the schematic, and the top plates (metal4) join the half's X node by one metal4 wire
#   from the signal track along the NMOS row's inner edge (XJ). Every cell is the same instance, so
#   every tap carries the same devices and wiring.
#   Taps: each cell's input segment carries a metal2 drop through the NMOS row at one x of the
#   cell, so the nine taps P0..P8 leave the row at one pitch, on the bottom side (toward the
#   combiner and the detector in odtap_core); the input REF enters at the row's left end on the
#   signal track.
#   Bias, to the right of the row, on the same rails and tracks (odtap_vcdl's bias, floor current,
#   decoupling and pump reference):
#     NMOS row, left to right: MNC; MNF67 (MNF6 and MNF7); the start-up's MNS3 and MNS2; the
#     floor's reference MNF2 and MNF1; CFB (4 fingers of 5/1); MND, MNR, MNK, MNKR.
#     PMOS row: MPD (over MNC), MPM, MPK, MPF (MPF3, MPF4 and MPF5, over MNF67), and MPS1 apart, its
#     gate over the edge between MNS3 and MNS2, where a metal1 wire takes it straight down to the
#     VSS rail.
#     Below the row: the decoupling capacitor XDCN (27 + 26 fingers of 5/1) at the left; right of it
#     RS, RF (six straight segments joined in metal1, both free ends at its top: AF on the first,
#     VSS on the last through its top ring bar) and RK (eleven segments), hung from one line.
#   Matching:
#     MNF6 and MNF7 (the floor's 1:3 copy into VBP) are one 18-finger device of 4/2 fingers: two end
#     dummy fingers (gate, source and drain at VSS), then 16 fingers whose eight drain strips (two
#     fingers each) read B B B A A B B B (A MNF6, B MNF7). MPF3, MPF4 and MPF5 are one 14-finger
#     device of 8/2 fingers, two end dummies at VDD, then 12 fingers whose six drain strips read
#     C B A A B C (A MPF3, the diode; B MPF4; C MPF5). Each pattern is symmetric about the device's
#     centre, so the matched devices share one centroid and a linear gradient along the row
#     cancels in their ratios; the dummies give the outer fingers the same neighbours as the
#     inner ones (the generator needs none; each has all its terminals on one net, so the match
#     drops them). The floor current is RF's current times MPF5/MPF3 times MNF7/MNF6, so these two
#     ratios set it directly; MPF4/MPF3 sets MNF1's current, and so V(AF) and RF's current, through
#     MNF1's VGS only.
#   Wiring of the bias: VCTRL enters at the one gate of MNC, on the signal track from the block's
#   right edge. MNF7's drains share MNC's drain bar (metal2, inside the NMOS row), so the floor's
#   current joins MNC's and enters VBP on the one riser at MPD's drain; VBP's wiring is its track,
#   the gate wires of MPD, MPM and MPK, that riser and that bar. GF6 is one metal2 riser from
#   MPF5's drain bar down to MNF67's gate bar.
#   BF and DF3 run on the heights of B0 and B1 (whose tracks end at the block's left edge), NK on
#   the VSS shield's, SF on a metal2 run at JN; NS and AF drop in metal2 from MNC's and MNF2's
#   source bars onto RS's and RF's top ends. VBP and VBN leave on their tracks into the row; IREF
#   leaves on a metal2 bus under the VSS rail at the block's right edge.
#   Every port is labelled on metal in the top cell.
#
# Nothing here is simulated: the extracted netlist (signoff extract) is what the benches run.

# ---------------------------------------------------------------------------------------------
set outdir [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
# a fresh work folder: generated device cells are written there, and no old cell may be read back
file delete -force $outdir/work
file mkdir $outdir/work
cd $outdir/work
drc off
snap internal

proc U {v} { return [expr {int(round($v * 200.0))}] }
proc um {v} { return [expr {$v / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [U $x0] [U $y0] [U $x1] [U $y1]
    paint $layer
}
proc sq {layer x y s} {
    set cx [U $x]; set cy [U $y]; set h [expr {[U $s] / 2}]
    box values [expr {$cx-$h}] [expr {$cy-$h}] [expr {$cx+$h}] [expr {$cy+$h}]
    paint $layer
}
# horizontal and vertical wires of width w
proc hw {layer x0 x1 y w} { set h [expr {$w/2.0}]; rect $layer $x0 [expr {$y-$h}] $x1 [expr {$y+$h}] }
proc vw {layer x y0 y1 w} { set h [expr {$w/2.0}]; rect $layer [expr {$x-$h}] $y0 [expr {$x+$h}] $y1 }
# vias: the drawn contact is the metal overlap (Magic's sky130A squares rules cut inside it)
proc via1 {x y} { sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq via1 $x $y 0.26 }
proc via2 {x y} { sq m2 $x $y 0.40; sq m3 $x $y 0.50; sq via2 $x $y 0.28 }
proc via3 {x y} { sq m3 $x $y 0.50; sq m4 $x $y 0.50; sq via3 $x $y 0.32 }
# a stack from metal1 (1) up to metal3 (3) or metal4 (4)
proc stack {x y top} {
    via1 $x $y; via2 $x $y
    if {$top >= 4} { via3 $x $y }
}

# Parse a generated cell's .mag (written to the work folder) into rectangles by layer (units).
proc magrects {cell} {
    writeall force $cell
    set f [open $cell.mag]; set txt [read $f]; close $f
    set layer ""; set out [dict create]
    foreach line [split $txt "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} { dict lappend out $layer [lrange $line 1 4] }
    }
    return $out
}
proc bboxof {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects { lassign $r a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
        set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}] }
    return [list $x0 $y0 $x1 $y1]
}
proc movesel {dx dy} {
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
}

# dev NAME TYPE PARAMS X Y ?ref?: a generated device, placed so that its reference corner (ref =
# fb: the generator's FIXED_BBOX lower left; fbul: its upper left; m3: a capacitor's metal3 plate lower left) lies at
# (X, Y) um. Fills the global array D(NAME,...) with its terminals in the parent's um:
#   MOS:  D(n,s) strips {x y0 y1} left to right (x the centre of the metal1 strip), D(n,g) gate
#         contacts {x y}, D(n,ring) {y0 y1} of the guard ring's metal1 bar, D(n,fb) {x0 y0 x1 y1}
#   RES:  D(n,ends) {x y0 y1} of the two end contacts' metal1, D(n,ring), D(n,fb)
#   MIM:  D(n,m3) {x0 y0 x1 y1} the bottom plate, D(n,top) {x0 y0 x1 y1} the top plate's metal4
proc dev {name type params X Y {ref fb}} {
    global D
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    set c [instance list celldef $name]
    set fb [cellname list property $c FIXED_BBOX]
    set R [magrects $c]
    # origin of the device's coordinates in the parent, as placed (fb lower left at 0 0)
    set ox [expr {-[lindex $fb 0]}]; set oy [expr {-[lindex $fb 1]}]
    if {$ref eq "m3"} {
        lassign [bboxof [dict get $R metal3]] rx ry
    } elseif {$ref eq "fbul"} {
        set rx [lindex $fb 0]; set ry [lindex $fb 3]
    } else { lassign $fb rx ry }
    set dx [expr {[U $X] - ($ox + $rx)}]; set dy [expr {[U $Y] - ($oy + $ry)}]
    select cell $name
    movesel $dx $dy
    select clear
    set ox [expr {$ox + $dx}]; set oy [expr {$oy + $dy}]
    set D($name,fb) [list [um [expr {$ox+[lindex $fb 0]}]] [um [expr {$oy+[lindex $fb 1]}]] \
                          [um [expr {$ox+[lindex $fb 2]}]] [um [expr {$oy+[lindex $fb 3]}]]]
    set chan {}
    foreach l {nmos pmos nmoslvt pmoslvt} { if {[dict exists $R $l]} { lappend chan {*}[dict get $R $l] } }
    if {[llength $chan]} {
        lassign [bboxof $chan] cx0 cy0 cx1 cy1
        set pcs [expr {[dict exists $R polycont] ? [dict get $R polycont] : {}}]
        set strips {}; set gates {}; set ring {}
        foreach v [dict get $R viali] { lassign $v a b c d
            if {[lsearch -exact $pcs $v] >= 0} {
                lappend gates [list [um [expr {$ox+($a+$c)/2}]] [um [expr {$oy+($b+$d)/2}]]]
            } elseif {$d > $cy0 && $b < $cy1} {
                lappend strips [list [um [expr {$ox+($a+$c)/2}]] [um [expr {$oy+$b-6}]] [um [expr {$oy+$d+6}]]]
            } else { lappend ring [list [um [expr {$oy+$b-6}]] [um [expr {$oy+$d+6}]]] }
        }
        set D($name,s) [lsort -real -index 0 $strips]
        set D($name,g) [lsort -real -index 0 $gates]
        set D($name,ring) [lindex $ring 0]
    } elseif {[dict exists $R xpolycontact]} {
        set ends {}; set ring {}
        set xp [dict get $R xpolycontact]
        foreach v [dict get $R viali] { lassign $v a b c d
            set over 0
            foreach p $xp { lassign $p pa pb pc pd; if {$a >= $pa && $c <= $pc && $b >= $pb && $d <= $pd} { set over 1 } }
            if {$over} { lappend ends [list [um [expr {$ox+($a+$c)/2}]] [um [expr {$oy+$b-6}]] [um [expr {$oy+$d+6}]]] } \
            else { lappend ring [list [um [expr {$oy+$b-6}]] [um [expr {$oy+$d+6}]]] }
        }
        set D($name,ends) [lsort -real -index 0 [lsort -real -index 2 $ends]]
        set D($name,ring) [lindex $ring 0]
    } elseif {[dict exists $R mimcapcontact]} {
        foreach {k l} {m3 metal3 top mimcapcontact} {
            lassign [bboxof [dict get $R $l]] a b c d
            set D($name,$k) [list [um [expr {$ox+$a}]] [um [expr {$oy+$b}]] [um [expr {$ox+$c}]] [um [expr {$oy+$d}]]]
        }
    }
    return $name
}
# the x of strip i, its inner end (toward the channel: top for NMOS, bottom for PMOS), its outer end
proc sx {n i} { global D; return [lindex $D($n,s) $i 0] }
proc sy0 {n i} { global D; return [lindex $D($n,s) $i 1] }
proc sy1 {n i} { global D; return [lindex $D($n,s) $i 2] }
proc gx {n {i 0}} { global D; return [lindex $D($n,g) $i 0] }
proc gy {n {i 0}} { global D; return [lindex $D($n,g) $i 1] }
proc fbw {n} { global D; lassign $D($n,fb) a b c d; return [expr {$c - $a}] }
proc fbx1 {n} { global D; return [lindex $D($n,fb) 2] }
proc fbcx {n} { global D; lassign $D($n,fb) a b c d; return [expr {($a + $c) / 2.0}] }
proc ringy {n} { global D; lassign $D($n,ring) a b; return [expr {($a + $b) / 2.0}] }

# ---------------------------------------------------------------------------------------------
# odtap_dcell. Rows and tracks (um, cell-local):
set YN 8.0          ;# NMOS row: every device's top (inner) edge
set YP 11.5         ;# PMOS row: every device's bottom (inner) edge
set H 29.5          ;# cell height: VSS rail at the bottom, VDD rail at the top (metal1)
set TW 0.5          ;# metal3 track width (the via pads' width, so that no pad juts out)
# metal3 tracks: in the channel between the rows the signal track, a VSS shield and VBN; over the
# PMOS row's inner edge VBP (on the starving devices' gate contacts), then B0 and B1 (set in
# draw_dcell from the PMOS gate contacts' height)
array set T {sig 8.9 VSSs 9.7 VBN 10.5}
set JN 8.45         ;# gate wires turn here above the NMOS row ...
set JP 11.05        ;# ... and here below the PMOS row
set JOG 0.65        ;# a gate wire's channel x lies this far left of its gate
set XJ 7.9          ;# the X nodes' metal4 runs along here, above the NMOS row's inner edge

proc draw_dcell {} {
    global D YN YP H TW T JN JP JOG XJ C
    # columns: name, l, NMOS {instance type w}, PMOS {instance type w} or {}
    set cols {
        A1 0.5  {MNSA nfet_01v8 6}    {MPSA pfet_01v8_lvt 16}
        A2 0.15 {MNA nfet_01v8 2}     {MPA pfet_01v8 4}
        A3 0.15 {N1A nfet_01v8 2.6}   {P1A pfet_01v8 5.2}
        A4 0.15 {N2A nfet_01v8 1.3}   {P2A pfet_01v8 2.6}
        L  0.15 {MNL nfet_01v8 0.65}  {MPL pfet_01v8 1.3}
        SA 0.15 {SUA nfet_01v8 0.5}   {}
        SD 0.15 {SDA nfet_01v8 1.0}   {}
        B1 0.5  {MNSB nfet_01v8 6}    {MPSB pfet_01v8_lvt 16}
        B2 0.15 {MNB nfet_01v8 2}     {MPB pfet_01v8 4}
        B3 0.15 {N1B nfet_01v8 2.6}   {P1B pfet_01v8 5.2}
        B4 0.15 {N2B nfet_01v8 1.3}   {P2B pfet_01v8 2.6}
        SB 0.15 {SUB nfet_01v8 0.5}   {}
        SDB 0.15 {SDB nfet_01v8 1.0} {}
    }
    set x 0.0
    foreach {c l n p} $cols {
        lassign $n nn nt nw
        dev $nn sky130_fd_pr__$nt [list w $nw l $l nf 1 topc 1 botc 0 viagb 60 grc 0] $x $YN fbul
        set C($c,n) $nn; set C($c,p) ""
        if {$p ne ""} {
            lassign $p pn pt pw
            dev $pn sky130_fd_pr__$pt [list w $pw l $l nf 1 topc 0 botc 1 viagt 60 grc [expr {$c in {L B4}}]] $x $YP fb
            set C($c,p) $pn
        }
        set x [fbx1 $nn]
    }
    set W $x
    set C(W) $W
    set T(VBP) [gy $C(A1,p)]
    set T(B0) [expr {$T(VBP) + 0.9}]
    set T(B1) [expr {$T(VBP) + 1.7}]
    # rails, over the tallest devices' ring bars; one n-well over the whole PMOS row
    set C(vss1) [lindex $D($C(A1,n),ring) 1]
    set C(vdd0) [lindex $D($C(A1,p),ring) 0]
    rect m1 0 0 $W $C(vss1)
    rect m1 0 $C(vdd0) $W $H
    rect nwell 0 [expr {$YP-0.27}] $W [expr {[lindex $D($C(A1,p),fb) 3]+0.27}]
    # sources to the rails (strip 0 of every rail device); A2 and B2 hang on their starving pair
    foreach c {A1 A3 A4 L SA SD B1 B3 B4 SB SDB} {
        set n $C($c,n); vw m1 [sx $n 0] 0.0 [expr {[sy0 $n 0]+0.1}] 0.23
        set p $C($c,p); if {$p ne ""} { vw m1 [sx $p 0] [expr {[sy1 $p 0]-0.1}] $H 0.23 }
    }
    # starving device's drain to the starved inverter's source, inside each row
    foreach {s i} {A1 A2 B1 B2} {
        foreach r {n p} {
            set a $C($s,$r); set b $C($i,$r)
            set y [expr {([sy0 $b 0] + [sy1 $b 0]) / 2.0}]
            hw m1 [sx $a 1] [sx $b 0] $y 0.23
        }
    }
    # channel x of each gate wire, drain x of each drain link
    foreach c {A2 A3 A4 L B2 B3 B4 SA SD SB SDB} {
        set C($c,g) [expr {[gx $C($c,n)] - $JOG}]
        set C($c,d) [sx $C($c,n) 1]
    }
    # gate wires: NMOS gate up to JN, left to the channel x, up to JP, right, up to the PMOS gate
    foreach c {A2 A3 A4 L B2 B3 B4 SA SD SB SDB} {
        set n $C($c,n); set g $C($c,g)
        vw m1 [gx $n] [gy $n] [expr {$JN+0.1}] 0.2
        hw m1 [expr {$g-0.1}] [expr {[gx $n]+0.1}] $JN 0.2
        if {$C($c,p) ne ""} {
            set p $C($c,p)
            vw m1 $g [expr {$JN-0.1}] [expr {$JP+0.1}] 0.2
            hw m1 [expr {$g-0.1}] [expr {[gx $p]+0.1}] $JP 0.2
            vw m1 [gx $p] [expr {$JP-0.1}] [gy $p] 0.2
        }
    }
    # the starving gates straight to their tracks; the switches' gates to B0 and B1
    foreach c {A1 B1} {
        set n $C($c,n); set p $C($c,p)
        vw m1 [gx $n] [gy $n] $T(VBN) 0.2; stack [gx $n] $T(VBN) 3
        stack [gx $p] $T(VBP) 3
    }
    foreach {c b} {SA B0 SD B1 SB B0 SDB B1} {
        vw m1 $C($c,g) [expr {$JN-0.1}] $T($b) 0.2; stack $C($c,g) $T($b) 3
    }
    # drain links (metal2) of the inverters: NMOS drain up to the PMOS drain
    foreach c {A2 A3 A4 L B2 B3 B4} {
        set n $C($c,n); set p $C($c,p)
        set yn [expr {[sy1 $n 1]-0.2}]; set yp [expr {[sy0 $p 1]+0.2}]
        via1 [sx $n 1] $yn; via1 [sx $p 1] $yp
        vw m2 [sx $n 1] $yn $yp 0.2
    }
    # static tracks along the whole cell
    foreach t {B1 B0 VSSs VBN VBP} { hw m3 0 $W $T($t) $TW }
    # signal track: each node from its drain to the next gate(s)
    set ts $T(sig)
    set segs [list IN 0.0 [expr {$C(A2,g)+0.25}] \
                   XA [expr {$C(A2,d)-0.25}] [expr {$C(A3,g)+0.25}] \
                   YA [expr {$C(A3,d)-0.25}] [expr {$C(A4,g)+0.25}] \
                   M  [expr {$C(A4,d)-0.25}] [expr {$C(B2,g)+0.25}] \
                   XB [expr {$C(B2,d)-0.25}] [expr {$C(B3,g)+0.25}] \
                   YB [expr {$C(B3,d)-0.25}] [expr {$C(B4,g)+0.25}] \
                   OUT [expr {$C(B4,d)-0.25}] $W]
    foreach {nm a b} $segs { hw m3 $a $b $ts $TW }
    foreach c {A2 A3 A4 L B2 B3} { stack $C($c,g) $ts 3 }
    stack $C(B4,g) $ts 3
    foreach c {A2 A3 A4 B2 B3 B4} { via2 $C($c,d) $ts }
    # tap drop: metal2 from the input segment down through the NMOS row, past the VSS rail
    set C(tapx) [expr {[fbcx $C(A1,n)] + 0.55}]
    via2 $C(tapx) $ts
    vw m2 $C(tapx) -1.0 $ts 0.2
    # band capacitors of each half over its NMOS row, above its two switches: the B1 capacitor
    # (one 3.1 x 3.1 unit, about twice the B0 unit's area) low, the B0 unit (2.19 x 2.19) above it;
    # each switch's drain drops in metal2 straight onto its bottom plate beside the top plate. The
    # plates start at y = 0.1 and 2.8 um left of the B0 switch's drain: the B0 plate's metal3 then
    # keeps 1.2 um from the signal track (capm.2b_a) and the capacitors 0.1 um from the drains' via2
    foreach {h su sd xa xb} {A SA SD A2 A3 B SB SDB B2 B3} {
        set du [sx $C($su,n) 1]; set dd [sx $C($sd,n) 1]
        set x0 [expr {$du - 2.8}]
        dev CD$h sky130_fd_pr__cap_mim_m3_1 {w 3.1 l 3.1} $x0 0.1 m3
        set y2 [expr {[lindex $D(CD$h,m3) 3] + 1.2}]
        dev CU$h sky130_fd_pr__cap_mim_m3_1 {w 2.19 l 2.19} $x0 $y2 m3
        set ycu [expr {([lindex $D(CU$h,m3) 1] + [lindex $D(CU$h,m3) 3]) / 2.0}]
        set ycd [expr {([lindex $D(CD$h,m3) 1] + [lindex $D(CD$h,m3) 3]) / 2.0}]
        foreach {s d y} [list $su $du $ycu $sd $dd $ycd] {
            set n $C($s,n); set yn [expr {[sy1 $n 1]-0.2}]
            via1 $d $yn; vw m2 $d $y $yn 0.2; via2 $d $y
        }
        # top plates: one metal4 wire from the X node's segment, along XJ, down both top plates
        set xv [expr {($C($xa,d) + $C($xb,g)) / 2.0}]
        set xm [expr {($x0 + [lindex $D(CU$h,top) 0] - [lindex $D(CU$h,m3) 0] + 0.8)}]
        via3 $xv $T(sig)
        vw m4 $xv $XJ $T(sig) 0.4
        hw m4 [expr {min($xv,$xm)-0.2}] [expr {max($xv,$xm)+0.2}] $XJ 0.4
        vw m4 $xm $ycd $XJ 0.4
    }
}

# ---------------------------------------------------------------------------------------------
# Helpers for the bias block and the top cell
# a MOS gate wire from gate pad to a track, turning at the channel edge (JN or JP) by JOG to the left
proc gatewire {n ytrack top {jog 1}} {
    global JN JP JOG
    set x [gx $n]; set y [gy $n]
    set j [expr {$y < $ytrack ? $JN : $JP}]
    set g [expr {$jog ? $x - $JOG : $x}]
    vw m1 $x $y [expr {$j + ($y < $ytrack ? 0.1 : -0.1)}] 0.2
    if {$jog} { hw m1 [expr {$g-0.1}] [expr {$x+0.1}] $j 0.2 }
    vw m1 $g $j $ytrack 0.2
    stack $g $ytrack $top
    return $g
}
# the metal1 bar over all gate contacts of a multi-finger device
proc gatebar {n} {
    global D
    set xs [lmap g $D($n,g) {lindex $g 0}]
    hw m1 [expr {[lindex $xs 0]-0.15}] [expr {[lindex $xs end]+0.15}] [gy $n] 0.23
}
# strips i of device n joined by a metal2 bar at height y (a via1 on each)
proc stripbar {n idx y} {
    set xs {}
    foreach i $idx { via1 [sx $n $i] $y; lappend xs [sx $n $i] }
    hw m2 [expr {[lindex $xs 0]-0.1}] [expr {[lindex $xs end]+0.1}] $y 0.2
}
proc evens {n} { global D; set r {}; for {set i 0} {$i < [llength $D($n,s)]} {incr i 2} { lappend r $i }; return $r }
proc odds {n}  { global D; set r {}; for {set i 1} {$i < [llength $D($n,s)]} {incr i 2} { lappend r $i }; return $r }
# label a port on metal in the current cell
set PORTS {}
proc pin {name layer x y} {
    global PORTS
    # the label's own metal in this cell, so that the name sits on this cell's paint
    sq $layer $x $y 0.2
    box values [U [expr {$x-0.05}]] [U [expr {$y-0.05}]] [U [expr {$x+0.05}]] [U [expr {$y+0.05}]]
    label $name c $layer
    lappend PORTS $name
    port make [llength $PORTS]
}
# name an inner net on metal in the current cell (a label that is no port)
proc netname {name layer x y} {
    sq $layer $x $y 0.2
    box values [U [expr {$x-0.05}]] [U [expr {$y-0.05}]] [U [expr {$x+0.05}]] [U [expr {$y+0.05}]]
    label $name c $layer
}
# an end dummy column: NMOS and PMOS like the starving pair, every terminal on its rail
proc dummycol {tag x grc} {
    global YN YP H
    set n [dev DN$tag sky130_fd_pr__nfet_01v8 [list w 6 l 0.5 nf 1 topc 1 botc 0 viagb 60 grc $grc] $x $YN fbul]
    set p [dev DP$tag sky130_fd_pr__pfet_01v8_lvt [list w 16 l 0.5 nf 1 topc 0 botc 1 viagt 60 grc $grc] $x $YP fb]
    # both strips and the ring bar in one metal1 block out to the rail
    rect m1 [expr {[sx $n 0]-0.115}] 0.0 [expr {[sx $n 1]+0.115}] [expr {[sy0 $n 0]+0.1}]
    rect m1 [expr {[sx $p 0]-0.115}] [expr {[sy1 $p 0]-0.1}] [expr {[sx $p 1]+0.115}] $H
    # gate to strip 0 across the inner end
    vw m1 [sx $n 0] [expr {[sy1 $n 0]-0.1}] [gy $n] 0.23; hw m1 [sx $n 0] [gx $n] [gy $n] 0.23
    vw m1 [sx $p 0] [gy $p] [expr {[sy0 $p 0]+0.1}] 0.23; hw m1 [sx $p 0] [gx $p] [gy $p] 0.23
    return [fbx1 $n]
}

# ---------------------------------------------------------------------------------------------
# The bias block, from x = XB. Returns its right edge. Fills BIAS(...) with its port positions.
# move a placed device by dx um along the row, with its terminals in D(...)
proc shiftdev {n dx} {
    global D
    select cell $n
    movesel [U $dx] 0
    select clear
    foreach k {s g} {
        set D($n,$k) [lmap e $D($n,$k) {lreplace $e 0 0 [expr {[lindex $e 0] + $dx}]}]
    }
    lassign $D($n,fb) a b c d
    set D($n,fb) [list [expr {$a + $dx}] $b [expr {$c + $dx}] $d]
}
# the metal1 bar over gate contacts i0..i1 of a multi-finger device
proc gatebar2 {n i0 i1} {
    hw m1 [expr {[gx $n $i0]-0.15}] [expr {[gx $n $i1]+0.15}] [gy $n] 0.23
}
# a dummy end finger: its gate contact gi tied across the inner end to strip si
proc dummygate {n gi si} {
    set x [sx $n $si]; set g [gx $n $gi]; set y [gy $n]
    if {$y > [sy1 $n $si]} { vw m1 $x [expr {[sy1 $n $si]-0.1}] $y 0.23 } else { vw m1 $x $y [expr {[sy0 $n $si]+0.1}] 0.23 }
    hw m1 $x $g $y 0.23
}
proc draw_bias {XB} {
    global D YN YP H TW T JN JP JOG BIAS
    # NK runs on the VSS shield's height, which ends at the block's left edge; in the bias block the
    # floor's BF and DF3 run on the heights of B0 and B1, which end there too
    set T(NK) $T(VSSs)
    set T(BF) $T(B0)
    set T(DF3) $T(B1)
    # NMOS row: MNC (4 fingers of 4), MNF67 (MNF6 and MNF7, 16 fingers of 4/2 between two dummy
    # fingers), the start-up MNS3 and MNS2, the floor reference MNF2 and MNF1, CFB, then MND, MNR,
    # MNK, MNKR (12 fingers)
    set x $XB
    foreach {nm ty w l nf last} {
        MNC nfet_01v8_lvt 4 0.5 4 0   MNF67 nfet_01v8_lvt 4 2 18 0
        MNS3 nfet_01v8 0.42 1 1 0     MNS2 nfet_01v8_lvt 4 0.5 2 0
        MNF2 nfet_01v8_lvt 4 0.5 4 0  MNF1 nfet_01v8_lvt 4 1 8 0   CFB nfet_01v8 5 1 4 0
        MND nfet_01v8 6 0.5 1 0       MNR nfet_01v8 1.29 0.5 1 0
        MNK nfet_01v8 1 1 1 0         MNKR nfet_01v8 1 1 12 1 } {
        dev $nm sky130_fd_pr__$ty [list w $w l $l nf $nf topc 1 botc 0 viagb 60 grc $last] $x $YN fbul
        set x [fbx1 $nm]
    }
    set xn $x
    # PMOS row: MPD, MPM, MPK, MPF (MPF3, MPF4 and MPF5, 12 fingers of 8/2 between two dummy
    # fingers); MPS1 apart, with its gate right above the edge between MNS3 and MNS2
    set x $XB
    foreach {nm w l nf last} {MPD 16 0.5 1 0 MPM 16 0.5 1 0 MPK 1.25 0.5 1 0 MPF 8 2 14 1} {
        dev $nm sky130_fd_pr__pfet_01v8_lvt [list w $w l $l nf $nf topc 0 botc 1 viagt 60 grc $last] $x $YP fb
        set x [fbx1 $nm]
    }
    dev MPS1 sky130_fd_pr__pfet_01v8 {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 60 grc 1} $x $YP fb
    shiftdev MPS1 [expr {[lindex $D(MNS2,fb) 0] - [gx MPS1]}]
    rect nwell $XB [expr {$YP-0.27}] [expr {[fbx1 MPS1]+0.27}] [expr {[lindex $D(MPD,fb) 3]+0.27}]
    # sources to the rails
    foreach n {MNF67 MNKR MNF1} {
        set idx [expr {$n eq "MNF67" ? [concat 0 [odds $n] 18] : [evens $n]}]
        foreach i $idx { vw m1 [sx $n $i] 0.0 [expr {[sy0 $n $i]+0.1}] 0.23 }
        hw m1 [sx $n 0] [sx $n end] [ringy $n] 0.23
    }
    foreach i [concat [evens CFB] [odds CFB]] { vw m1 [sx CFB $i] 0.0 [expr {[sy0 CFB $i]+0.1}] 0.23 }
    hw m1 [sx CFB 0] [sx CFB end] [ringy CFB] 0.23
    foreach {n i} {MND 0 MNR 0 MNK 0 MNS3 1 MNS2 0 MNS2 2} { vw m1 [sx $n $i] 0.0 [expr {[sy0 $n $i]+0.1}] 0.23 }
    foreach p {MPD MPM MPK MPS1} { vw m1 [sx $p 0] [expr {[sy1 $p 0]-0.1}] $H 0.23 }
    foreach i [concat 0 [odds MPF] 14] { vw m1 [sx MPF $i] [expr {[sy1 MPF $i]-0.1}] $H 0.23 }
    # MNC: drains (odd) to VBP at the inner end, sources (even) to NS at the outer end, gates to
    # VCTRL. MNF7's drains (MNF67's strips 2 4 6 and 12 14 16) share MNC's drain bar, so the floor's
    # current joins MNC's on the riser at MPD's drain
    set yi [expr {[sy1 MNC 1]-0.25}]; set yo [expr {[sy0 MNC 0]+0.25}]
    foreach i [odds MNC] { via1 [sx MNC $i] $yi }
    foreach i {2 4 6 12 14 16} { via1 [sx MNF67 $i] $yi }
    hw m2 [expr {[sx MNC 1]-0.1}] [expr {[sx MNF67 16]+0.1}] $yi 0.2
    stripbar MNC [evens MNC] $yo
    # up to VBP at MPD's drain, whose via2 it shares (the two strips lie within 0.01 um)
    vw m2 [sx MPD 1] $yi $T(VBP) 0.2
    gatebar MNC
    set BIAS(vctrl0) [gatewire MNC $T(sig) 3]
    # MNF67: one gate bar (GF6) over the 16 fingers; MNF6's drains (strips 8 and 10, the middle
    # two of eight) up to it (the diode); the dummy fingers' gates to their outer strips (VSS)
    gatebar2 MNF67 1 16
    foreach i {8 10} { vw m1 [sx MNF67 $i] [expr {[sy1 MNF67 $i]-0.1}] [gy MNF67] 0.23 }
    dummygate MNF67 0 0; dummygate MNF67 17 18
    # MPF: one gate bar (DF3) over the 12 fingers; MPF3's drains (strips 6 and 8) down to it (the
    # diode); MPF4's (4 and 10, BF) on a metal2 bar at BF's height, MPF5's (2 and 12, GF6) on one
    # above DF3's; the dummy fingers' gates to their outer strips (VDD)
    gatebar2 MPF 1 12
    foreach i {6 8} { vw m1 [sx MPF $i] [gy MPF] [expr {[sy0 MPF $i]+0.1}] 0.23 }
    dummygate MPF 0 0; dummygate MPF 13 14
    stripbar MPF {4 10} $T(BF)
    via2 [sx MPF 10] $T(BF)
    via1 [sx MPF 6] $T(DF3); via2 [sx MPF 6] $T(DF3)
    set yc [expr {$T(DF3) + 0.9}]
    stripbar MPF {2 12} $yc
    # GF6: MPF5's drains down to MNF67's gate bar
    vw m2 [sx MPF 2] [gy MNF67] $yc 0.2
    via1 [sx MPF 2] [gy MNF67]
    # start-up: MPS1's gate straight down to the VSS rail, between MNS3's and MNS2's source strips;
    # SF joins MPS1's drain, MNS2's drain and MNS3's gate on a metal2 run at JN; MNS3's drain
    # (strip 0) rises to DF3
    vw m1 [gx MPS1] 0.0 [gy MPS1] 0.23
    set ys $JN
    set yd1 [expr {([sy0 MPS1 1] + [sy1 MPS1 1]) / 2.0}]
    via1 [sx MPS1 1] $yd1; vw m2 [sx MPS1 1] $ys $yd1 0.2
    set yd2 [expr {[sy1 MNS2 1]-0.2}]
    via1 [sx MNS2 1] $yd2; vw m2 [sx MNS2 1] $yd2 $ys 0.2
    vw m1 [gx MNS3] [gy MNS3] $ys 0.2; via1 [gx MNS3] $ys
    hw m2 [expr {[gx MNS3]-0.1}] [expr {[sx MPS1 1]+0.1}] $ys 0.2
    set yd3 [expr {[sy1 MNS3 0]-0.2}]
    via1 [sx MNS3 0] $yd3; vw m2 [sx MNS3 0] $yd3 $T(DF3) 0.2; via2 [sx MNS3 0] $T(DF3)
    # the floor reference: MNF2's drains to DF3 (riser on strip 3), its gates to BF (from the gate
    # bar's right end); its sources (AF) on a metal2 bar at the outer end, which rises at both of
    # its edges to the gate bars of MNS2 and MNF1 (AF), each drawn out to that edge
    stripbar MNF2 [odds MNF2] $yi
    vw m2 [sx MNF2 3] $yi $T(DF3) 0.2; via2 [sx MNF2 3] $T(DF3)
    gatebar MNF2
    set xg [expr {[gx MNF2 end]+0.1}]
    vw m1 $xg [gy MNF2] $T(BF) 0.2; stack $xg $T(BF) 3
    set xa0 [lindex $D(MNF2,fb) 0]; set xa1 [lindex $D(MNF1,fb) 0]
    stripbar MNF2 [evens MNF2] $yo
    hw m2 [expr {$xa0-0.1}] [expr {$xa1+0.1}] $yo 0.2
    hw m1 [expr {[gx MNS2 0]-0.15}] $xa0 [gy MNS2] 0.23
    gatebar MNF1
    hw m1 $xa1 [expr {[gx MNF1 0]+0.15}] [gy MNF1] 0.23
    foreach xa [list $xa0 $xa1] { vw m2 $xa $yo [gy MNF1] 0.2; via1 $xa [gy MNF1] }
    # MNF1: drains (BF) to BF's track, riser on strip 1; CFB: gates to BF
    stripbar MNF1 [odds MNF1] $yi
    vw m2 [sx MNF1 1] $yi $T(BF) 0.2; via2 [sx MNF1 1] $T(BF)
    gatebar CFB
    vw m1 [gx CFB 0] [gy CFB 0] $T(BF) 0.2; stack [gx CFB 0] $T(BF) 3
    # MND: diode on VBN
    gatewire MND $T(VBN) 3
    via1 [sx MND 1] [expr {[sy1 MND 1]-0.2}]; vw m2 [sx MND 1] [expr {[sy1 MND 1]-0.2}] $T(VBN) 0.2; via2 [sx MND 1] $T(VBN)
    # MNR: gate on VBN, drain to IREF (outer end, down to the IREF bus below the rail)
    gatewire MNR $T(VBN) 3
    set ybus -0.6
    via1 [sx MNR 1] [expr {[sy0 MNR 1]+0.2}]; vw m2 [sx MNR 1] $ybus [expr {[sy0 MNR 1]+0.2}] 0.2
    # MNK: diode on NK; MNKR: gates on NK, drains to IREF
    gatewire MNK $T(NK) 3
    via1 [sx MNK 1] [expr {[sy1 MNK 1]-0.2}]; vw m2 [sx MNK 1] [expr {[sy1 MNK 1]-0.2}] $T(NK) 0.2; via2 [sx MNK 1] $T(NK)
    gatebar MNKR
    vw m1 [gx MNKR 0] [gy MNKR 0] $T(NK) 0.2; stack [gx MNKR 0] $T(NK) 3
    set yd [expr {[sy0 MNKR 1]+0.2}]
    stripbar MNKR [odds MNKR] $yd
    foreach i [odds MNKR] { vw m2 [sx MNKR $i] $ybus $yd 0.2 }
    # PMOS: MPD diode on VBP, MPM VBP -> VBN, MPK VBP -> NK
    foreach {p t} {MPD VBP MPM VBN MPK NK} {
        # the gate turns left at JP, clear of the drain, and rises back to VBP
        gatewire $p $T(VBP) 3
        set y [expr {[sy0 $p 1]+0.7}]
        via1 [sx $p 1] $y; vw m2 [sx $p 1] $T($t) $y 0.2; via2 [sx $p 1] $T($t)
    }
    # below the row, at the left: the decoupling MOS capacitor XDCN (27 + 26 fingers of 5/1)
    set y0 -1.4
    dev XDCN1 sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 27 topc 1 botc 0 viagb 60} $XB $y0 fbul
    set y1 [expr {[lindex $D(XDCN1,fb) 1] - 0.8}]
    dev XDCN2 sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 26 topc 1 botc 0 viagb 60} $XB $y1 fbul
    # to its right the resistors, hung from the same line (their top edges), RS, RF, RK left to
    # right; RF and RK are rows of straight segments that metal1 joins in series at alternate ends
    # (RS and RK first at the top, so that the first end lies at the bottom and the last at the
    # top; RF first at the bottom, so that both of its six segments' free ends lie at the top)
    set xsp [expr {max([fbx1 XDCN1], [fbx1 XDCN2]) + 0.5}]
    set xr [expr {$xsp + 0.6}]
    dev RS sky130_fd_pr__res_high_po_1p41 {l 4.81 nx 1 viagb 100} $xr $y0 fbul
    dev RF sky130_fd_pr__res_high_po_1p41 {l 17.175 nx 6 snake 0 viagb 100 viagt 100} [expr {[fbx1 RS]+0.5}] $y0 fbul
    dev RK sky130_fd_pr__res_high_po_1p41 {l 20.74 nx 11 snake 0 viagb 100} [expr {[fbx1 RF]+0.5}] $y0 fbul
    foreach {r first} {RS 1 RF 0 RK 1} {
        set segs {}
        foreach {e0 e1} $D($r,ends) { lappend segs [list $e0 $e1] }
        set n [llength $segs]
        for {set i 0} {$i < $n - 1} {incr i} {
            set k [expr {$i % 2 ? 1 - $first : $first}]
            lassign [lindex $segs $i $k] xa ya0 ya1; lassign [lindex $segs [expr {$i+1}] $k] xb
            hw m1 $xa $xb [expr {($ya0+$ya1)/2.0}] 0.6
        }
        # the chain's two free ends: a (the first segment's) and b (the last segment's)
        set D($r,a) [lindex $segs 0 [expr {1 - $first}]]
        set D($r,b) [lindex $segs end [expr {($n % 2) ? $first : 1 - $first}]]
    }
    set xe [expr {max($xn, [fbx1 RK]) + 1.0}]
    # XDCN's strips and ring bars to a VSS spine at its right edge, which rises into the rail
    foreach c {XDCN1 XDCN2} {
        foreach i [concat [evens $c] [odds $c]] { vw m1 [sx $c $i] [ringy $c] [expr {[sy0 $c $i]+0.1}] 0.23 }
        gatebar $c
        hw m1 [lindex $D($c,fb) 0] [expr {$xsp+0.15}] [ringy $c] 0.3
    }
    vw m1 $xsp [expr {[ringy XDCN2]-0.15}] 0.5 0.3
    # resistor bodies to VSS: bottom ring bars to a VSS line under the resistors and a spine at the
    # right edge; RS's and RK's first ends down to their bottom bars, RF's last end up to its top bar
    set yv [expr {[lindex $D(RK,fb) 1] - 0.6}]
    foreach r {RS RF RK} {
        set rb [lindex $D($r,fb) 1]
        vw m1 [expr {[lindex $D($r,fb) 0]+0.4}] $yv $rb 0.3
        if {$r ne "RF"} { lassign $D($r,a) ex ey0 ey1; vw m1 $ex $rb $ey0 0.3 }
    }
    lassign $D(RF,b) ex ey0 ey1
    vw m1 $ex $ey1 [lindex $D(RF,fb) 3] 0.3
    hw m1 [lindex $D(RS,fb) 0] $xe $yv 0.3
    vw m1 [expr {$xe-0.3}] [expr {$yv-0.15}] 0.5 0.6
    # VBN down to the decoupling gates (metal4), NK down to RK
    set xv [gx XDCN1 4]
    via3 $xv $T(VBN)
    vw m4 $xv [gy XDCN2] $T(VBN) 0.4
    foreach c {XDCN1 XDCN2} { stack $xv [gy $c] 4 }
    lassign $D(RK,b) ex ey0 ey1
    set ey [expr {($ey0+$ey1)/2.0}]
    via3 $ex $T(NK); vw m4 $ex $ey $T(NK) 0.4; stack $ex $ey 4
    # NS (MNC's sources) and AF (MNF2's sources) down past the rail in metal2, along y = -1.0
    # above the XDCN and the resistors, and down onto RS's and RF's top ends
    set yh -1.0
    foreach {xs r} [list [sx MNC 0] RS $xa0 RF] {
        set e [expr {$r eq "RS" ? $D(RS,b) : $D(RF,a)}]
        lassign $e ex ey0 ey1
        set ey [expr {($ey0+$ey1)/2.0}]
        vw m2 $xs $yh $yo 0.2
        hw m2 [expr {min($xs,$ex)-0.1}] [expr {max($xs,$ex)+0.1}] $yh 0.2
        vw m2 $ex $ey $yh 0.2
        via1 $ex $ey
    }
    # tracks inside the block: VCTRL on the signal track to the right edge, NK on the VSS
    # shield's height, BF and DF3 on B0's and B1's
    hw m3 [expr {$BIAS(vctrl0)-0.25}] $xe $T(sig) $TW
    set xk0 [expr {[sx MPK 1]-0.25}]
    hw m3 [expr {min($xk0,[sx MNK 1],[gx MNKR 0])-0.25}] [expr {max([lindex $D(RK,b) 0],[sx MNK 1],[gx MNKR 0])+0.25}] $T(NK) $TW
    hw m3 [expr {[sx MPF 10]-0.25}] [expr {[gx CFB 0]+0.25}] $T(BF) $TW
    hw m3 [expr {[sx MPF 6]-0.25}] [expr {max([sx MNS3 0],[sx MNF2 3])+0.25}] $T(DF3) $TW
    # IREF bus to the right edge
    hw m2 [expr {[sx MNR 1]-0.1}] $xe $ybus 0.2
    set BIAS(xe) $xe; set BIAS(ybus) $ybus; set BIAS(ybot) $yv
    return $xe
}

# ---------------------------------------------------------------------------------------------
# The top cell odtap_vcdl
proc draw_top {} {
    global D YN YP H TW T C BIAS PORTS outdir
    cellname rename (UNNAMED) odtap_dcell
    load odtap_dcell
    draw_dcell
    save odtap_dcell
    set W $C(W)
    load odtap_vcdl
    # left end dummies, the ten cells, right end dummies, the bias block
    set XC [dummycol L 0.0 0]
    for {set k 0} {$k < 10} {incr k} {
        box values [U [expr {$XC + $k*$W}]] 0 [U [expr {$XC + $k*$W}]] 0
        getcell odtap_dcell child 0 0
        identify X$k
        select clear
    }
    set XR [expr {$XC + 10*$W}]
    set XB [dummycol R $XR 0]
    set XE [draw_bias $XB]
    # rails and tracks over the end columns and the bias block
    rect m1 -0.8 0 $XC $C(vss1); rect m1 -0.8 $C(vdd0) $XC $H
    rect m1 $XR 0 $XE $C(vss1); rect m1 $XR $C(vdd0) $XE $H
    foreach t {B1 B0 VSSs} { hw m3 -0.8 $XC $T($t) $TW; hw m3 $XR [expr {$XB-0.2}] $T($t) $TW }
    foreach t {VBN VBP} { hw m3 -0.8 $XC $T($t) $TW; hw m3 $XR $XE $T($t) $TW }
    rect nwell -0.8 [expr {$YP-0.27}] $XC [expr {[lindex $D(DPL,fb) 3]+0.27}]
    rect nwell $XR [expr {$YP-0.27}] $XB [expr {[lindex $D(DPR,fb) 3]+0.27}]
    # the shield tied to the VSS rail at the left end
    vw m1 -0.5 0.0 $T(VSSs) 0.3; stack -0.5 $T(VSSs) 3
    # ports, in the schematic's order
    pin VDD m1 -0.5 [expr {$H-0.3}]
    pin VSS m1 -0.5 0.3
    pin VCTRL m3 [expr {$XE-0.3}] $T(sig)
    pin B0 m3 -0.6 $T(B0)
    pin B1 m3 -0.6 $T(B1)
    pin REF m2 [expr {$XC + $C(tapx)}] -0.9
    for {set k 0} {$k <= 8} {incr k} {
        pin P$k m2 [expr {$XC + ($k+1)*$W + $C(tapx)}] -0.9
    }
    pin IREF m2 [expr {$XE-0.3}] $BIAS(ybus)
    # the bias lines keep the schematic's names (the line bench reads them)
    netname VBP m3 -0.6 $T(VBP)
    netname VBN m3 -0.6 $T(VBN)
    save odtap_vcdl
}

# ---------------------------------------------------------------------------------------------
if {![info exists ::LAYOUT_PROCS_ONLY]} {
    if {[catch { draw_top; select top cell; gds write $outdir/odtap_vcdl.gds } e]} {
        puts stderr "layout: failed: $e\n$::errorInfo"
        exit 1
    }
    puts "layout: wrote $outdir/odtap_vcdl.gds"
    quit -noprompt
}
