# ---------------------------------------------------------------------------
# sunlift_pump.tcl  Magic script that draws the pump core
# ---------------------------------------------------------------------------
# Run by `make layout` in build/layout: magic -dnull -noconsole -rcfile
# sky130A.magicrc sunlift_pump.tcl; writes sunlift_pump.mag and .gds there,
# and the drawn well junctions as sunlift_pump.junctions.spice.
#
# Floorplan (um; the cell's centre line is x = 0, A half on the left, B its
# mirror image on the right, drawn by the same code with x negated and with
# the A half's net names, which the crossovers at the centre swap):
#   y < GUARD   one row of devices, from the outer edge: the stage-1 tub
#               (tub selector; p-well pw1 with the NMOS restore, p-well
#               selector and gate-plate restore), the substrate row (top-plate
#               ground, gate-plate floor MC), the stage-1 PMOS n-well (switch,
#               return, bound, bound opener), its kick and well MIMs; the
#               stage-2 tub (selector; the top-plate ground's own p-well with
#               its bound devices; p-well pw2 with the NMOS restore and p-well
#               selector), the stage-2 well and kick MIMs, PMOS n-well and
#               gate-plate floor, and nearest the centre the stage-2 gate-plate
#               restore in a small tub of its own: the stage-2 gate-plate
#               nets' wiring costs the most output current (extracted,
#               slow_cold), so their devices sit nearest the crossovers and
#               the gate-plate MIMs. Beyond the outer tubs, unpaired: the pd
#               inverter and the stage-1 p-well's power-down NMOS (A end),
#               the v1 ground in its own p-well in a stage-2 tub (B end).
#               A substrate guard ring around the row.
#   channel     one met3 track a net; every device terminal rises to its
#               track on a met2 stub; the nets whose capacitance costs
#               the most current nearest the devices, a quiet rail between
#               the two tracks of each cross-coupled pair
#   above       the phase plate (met3, pa / pb) under the flying MIMs and the
#               gate-phase plate (ga / gb) under the gate-plate MIMs, whose
#               top plates drop to their tracks on met4
# Shapes not mirrored: the unpaired devices, the crossovers, and the B tub
# selectors, which swap gate and source (both on shared rails).

# a fresh cell: load would read the last run's .mag and paint over it
file delete -force sunlift_pump.mag
load sunlift_pump -force
snap internal

# ---- sizes (xschem/gen_pump.py), um --------------------------------------------
# MOS: finger width, fingers, length
array set size {
    NMOS    {20 24 0.35}
    PMOS    {12 12 0.35}
    PSEL    {4 1 0.35}
    RESTORE {0.42 1 1.0}
    CLAMP   {8 1 0.35}
    RETURN  {4 1 0.35}
    BOUND   {8 1 0.5}
    OPEN    {8 1 0.35}
    TUB1    {4 1 1.0}
    TUB2    {8 2 1.0}
    GROUND  {4 1 0.35}
    BOUNDW  {4 1 0.35}
    INV     {2 1 0.5}
    INVP    {4 1 1.0}
}
# MIM sides: flying, gate plate, n-well kick, well capacitor
array set side_of {FLY 89.0 GATE 30.0 KICK 2.0 WELL 16.0}
# gaps between the rows of the device row
set TUBGAP 7.0
set WELLGAP 3.0
# the two halves' innermost tubs stand MIDGAP from the centre line; the
# crossovers take |x| < 6 of the channel, where no stub may rise (|x| < 4);
# the unpaired devices stand in OUTER beyond each half's outer tub
set MIDGAP 3.5
set OUTER 36.0
# channel: track pitch and width
set PITCH 2.0
set TW 0.8

# channel tracks, lowest nearest the devices (shortest stubs), in the order
# of what a femtofarad on them costs in output current at slow_cold
# (extracted): the stage-2 gate plates (about 2 nA/fF), the flying top
# plates (about 0.5 nA/fF), v1, then the wells; the stage-1 gate plates cost
# nothing measurable and go last. Each cross-coupled pair (own, twin) has a
# quiet rail between its two tracks, own below twin, and a quiet rail
# between pairs
set order {g2a dnw2 g2b pd t2a vout t2b pdb t1a vin t1b vss v1 nw1a rs1a nw2a rs2a pgt2a
           pgv1 pw2 pw1 g1a dnw1 g1b}
set shared {vin v1 vout vss pd pdb pw1 pw2 dnw1 dnw2 pgv1}
set pairs {t1 g1 t2 g2}

# ---- painting ----------------------------------------------------------------
# paint or erase one rectangle, um, mirrored by side
set side 1
proc B {x1 y1 x2 y2} {
    global side
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    box values ${a}um ${y1}um ${b}um ${y2}um
}
set DRY 0
proc R {layer x1 y1 x2 y2} {
    if {$::DRY} return
    B $x1 $y1 $x2 $y2; paint $layer
}
proc E {layer x1 y1 x2 y2} { B $x1 $y1 $x2 $y2; erase $layer }

# a via with both its metals 0.05 um beyond it on every side
array set below {via1 metal1 via2 metal2 via3 metal3}
array set above {via1 metal2 via2 metal3 via3 metal4}
proc V {via x1 y1 x2 y2} {
    global below above
    R $via $x1 $y1 $x2 $y2
    foreach m [list $below($via) $above($via)] {
        R $m [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
}

# a device row entry: kind, size, gate, source, drain
proc D {kind key g s d} {
    global size
    return [list $kind {*}$size($key) $g $s $d]
}

# the x span a net's track must cover, by side and net (physical x)
proc reach {name x} {
    global side lo hi
    if {$::DRY} return
    set k "$side,$name"
    set px [expr {$side * $x}]
    if {![info exists lo($k)] || $px < $lo($k)} { set lo($k) $px }
    if {![info exists hi($k)] || $px > $hi($k)} { set hi($k) $px }
}

# met2 stub from (x, y) up to a net's track, via2 there
proc stub {x y name} {
    global track TW
    set yt $track($name)
    if {abs($x + 0.13) < 4.0 && !$::DRY} { error "a stub of $name rises among the crossovers" }
    reach $name [expr {$x - 0.17}]
    reach $name [expr {$x + 0.43}]
    R metal2 $x $y [expr {$x + 0.26}] [expr {$yt + $TW - 0.1}]
    V via2 [expr {$x - 0.17}] [expr {$yt + 0.1}] [expr {$x + 0.43}] [expr {$yt + 0.7}]
}

# MOS with nf vertical fingers of width w and length l, diff from x0 at y 0.
# Gates joined by a poly bar above the diff, contacted at its left end;
# even stripes (sources) joined on met2 across the diff, odd ones (drains)
# on met1 above the bar. Returns the right edge.
proc mos {kind x0 w nf l g s d} {
    array set fet {n nmos nlvt nmoslvt p pmos plvt pmoslvt}
    set p [expr {$l + 0.29}]
    set X [expr {0.29 + $nf * $p}]
    if {[string index $kind 0] eq "p"} { set dif pdiff; set con pdiffc } else { set dif ndiff; set con ndiffc }
    R $dif $x0 0 [expr {$x0 + $X}] $w
    set yb [expr {$w + 0.3}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + 0.06 + $i * $p}]
        R $con $xs 0.06 [expr {$xs + 0.17}] [expr {$w - 0.06}]
        R locali $xs -0.02 [expr {$xs + 0.17}] [expr {$w + 0.02}]
        R viali $xs 0.06 [expr {$xs + 0.17}] [expr {$w - 0.06}]
        set top [expr {$i % 2 ? $yb + 1.1 : $w}]
        R metal1 [expr {$xs - 0.045}] 0 [expr {$xs + 0.215}] $top
        if {$i % 2 == 0} {
            V via1 [expr {$xs - 0.045}] [expr {$w / 2 - 0.13}] [expr {$xs + 0.215}] [expr {$w / 2 + 0.13}]
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x0 + 0.29 + $j * $p}]
        R poly $xg -0.13 [expr {$xg + $l}] 0
        R poly $xg $w [expr {$xg + $l}] $yb
        R $fet($kind) $xg 0 [expr {$xg + $l}] $w
    }
    set xe [expr {$x0 + 0.29 + ($nf - 1) * $p + $l}]
    # gate bar and its contact
    R poly [expr {$x0 - 0.85}] $yb $xe [expr {$yb + 0.5}]
    R polycont [expr {$x0 - 0.685}] [expr {$yb + 0.165}] [expr {$x0 - 0.515}] [expr {$yb + 0.335}]
    R locali [expr {$x0 - 0.765}] [expr {$yb + 0.085}] [expr {$x0 - 0.435}] [expr {$yb + 0.415}]
    R viali [expr {$x0 - 0.685}] [expr {$yb + 0.165}] [expr {$x0 - 0.515}] [expr {$yb + 0.335}]
    R metal1 [expr {$x0 - 0.8}] [expr {$yb + 0.05}] [expr {$x0 - 0.4}] [expr {$yb + 0.45}]
    V via1 [expr {$x0 - 0.73}] [expr {$yb + 0.12}] [expr {$x0 - 0.47}] [expr {$yb + 0.38}]
    stub [expr {$x0 - 0.73}] [expr {$yb + 0.12}] $g
    # drain bar
    set xd [expr {$x0 + 0.06 + $p}]
    set xl [expr {$x0 + 0.06 + (($nf - 1) / 2 * 2 + 1) * $p}]
    R metal1 [expr {$xd - 0.045}] [expr {$yb + 0.8}] [expr {$xl + 0.215}] [expr {$yb + 1.1}]
    V via1 [expr {$xd - 0.045}] [expr {$yb + 0.82}] [expr {$xd + 0.215}] [expr {$yb + 1.08}]
    stub [expr {$xd - 0.045}] [expr {$yb + 0.82}] $d
    # source bar
    set xs [expr {$x0 + 0.06}]
    set xr [expr {$x0 + 0.06 + ($nf / 2 * 2) * $p}]
    R metal2 [expr {$xs - 0.045}] [expr {$w / 2 - 0.13}] [expr {$xr + 0.215}] [expr {$w / 2 + 0.13}]
    stub [expr {$xs - 0.045}] [expr {$w / 2 - 0.13}] $s
    return [expr {$x0 + $X}]
}

# tap strip under a row of devices, xa..xb, its stub at the left end
proc tap {kind xa xb name} {
    if {$kind eq "p"} { set t psubdiff; set c psubdiffcont } else { set t nsubdiff; set c nsubdiffcont }
    R $t $xa -0.85 $xb -0.35
    R $c [expr {$xa + 0.12}] -0.685 [expr {$xb - 0.12}] -0.515
    R locali [expr {$xa + 0.04}] -0.765 [expr {$xb - 0.04}] -0.435
    R viali [expr {$xa + 0.12}] -0.685 [expr {$xb - 0.12}] -0.515
    R metal1 [expr {$xa + 0.06}] -0.75 [expr {$xb - 0.06}] -0.45
    V via1 [expr {$xa + 0.1}] -0.73 [expr {$xa + 0.36}] -0.47
    stub [expr {$xa + 0.1}] -0.73 $name
}

# a row of devices from x with its tap strip; devices: {kind w nf l g s d}.
# A row taller than TALL gets a second tap strip above its drain bars,
# joined to the first by the tap's stub (a diffusion in a tub must lie
# within 15 um of a tap, LU.2.1). Returns {xmin xmax ymax}.
set TALL 14.0
proc row {x tapkind body devices} {
    global TALL
    set xa $x
    set x [expr {$x + 0.8}]
    set ymax 0
    foreach dev $devices {
        lassign $dev kind w nf l g s d
        set x [expr {[mos $kind [expr {$x + 0.85}] $w $nf $l $g $s $d] + 0.6}]
        set ymax [expr {max($ymax, $w + 1.4)}]
    }
    tap $tapkind $xa $x $body
    if {$ymax > $TALL} {
        set y [expr {$ymax + 0.4}]
        if {$tapkind eq "p"} { set t psubdiff; set c psubdiffcont } else { set t nsubdiff; set c nsubdiffcont }
        R $t $xa $y $x [expr {$y + 0.5}]
        R $c [expr {$xa + 0.12}] [expr {$y + 0.165}] [expr {$x - 0.12}] [expr {$y + 0.335}]
        R locali [expr {$xa + 0.04}] [expr {$y + 0.085}] [expr {$x - 0.04}] [expr {$y + 0.415}]
        R viali [expr {$xa + 0.12}] [expr {$y + 0.165}] [expr {$x - 0.12}] [expr {$y + 0.335}]
        R metal1 [expr {$xa + 0.06}] [expr {$y + 0.1}] [expr {$x - 0.06}] [expr {$y + 0.4}]
        V via1 [expr {$xa + 0.1}] [expr {$y + 0.12}] [expr {$xa + 0.36}] [expr {$y + 0.38}]
        set ymax [expr {$y + 0.9}]
    }
    return [list $xa $x $ymax]
}

# the well rect of a row: {xmin xmax ymax} -> {x1 y1 x2 y2}
proc well {r} {
    lassign $r a b y
    return [list [expr {$a - 1.0}] -1.85 [expr {$b + 1.0}] [expr {$y + 1.0}]]
}
proc nwell_region {r} { R nwell {*}[well $r] }

# drawn well junctions: area (um2) and perimeter (um), summed by name
proc junction {name model anode cathode rect} {
    global junctions
    if {$::DRY} return
    lassign $rect x1 y1 x2 y2
    set a [expr {($x2 - $x1) * ($y2 - $y1)}]
    set p [expr {2 * (($x2 - $x1) + ($y2 - $y1))}]
    if {[info exists junctions($name)]} {
        lassign $junctions($name) m an ca a0 p0
        set a [expr {$a + $a0}]; set p [expr {$p + $p0}]
    }
    set junctions($name) [list $model $anode $cathode $a $p]
}

# a tub (deep n-well) over the p-well islands and n-well regions given as
# {xmin xmax ymax}: nwell everywhere in it but on the islands. Drawn after
# the devices: nwell painted over ndiff turns it to pdiff, so none is.
proc tub {islands nregions} {
    global ROWTOP
    set xs {}
    foreach r [concat $islands $nregions] { lappend xs {*}[lrange $r 0 1] }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 2.6}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 2.6}]
    set y2 [expr {$ROWTOP + 2.6}]
    R dnwell $x1 -3.0 $x2 $y2
    set n1 [expr {$x1 - 0.6}]; set n2 [expr {$x2 + 0.6}]; set top [expr {$y2 + 0.6}]
    R nwell $n1 -3.6 $n2 -1.85
    set left $n1
    foreach r [lsort -real -index 0 $islands] {
        lassign $r a b y
        R nwell $left -1.85 [expr {$a - 1.0}] $top
        R nwell [expr {$a - 1.0}] [expr {$y + 1.0}] [expr {$b + 1.0}] $top
        set left [expr {$b + 1.0}]
    }
    R nwell $left -1.85 $n2 $top
    return [list $n1 -3.6 $n2 $top]
}

# one tub from x: the n-well region with its devices (body: the tub), then
# each p-well island {body junction-name physical-body devices}; the tub's
# junction to the substrate is DD$k. Returns the x after it.
proc stage_tub {k ndevices islands x} {
    global TUBGAP
    set nw [row $x n dnw$k $ndevices]
    set x [expr {[lindex $nw 1] + 4.0}]
    set rows {}
    foreach island $islands {
        lassign $island body jname jbody devices
        set pw [row $x p $body $devices]
        lappend rows $pw
        junction $jname pw2dn $jbody dnw$k [well $pw]
        set x [expr {[lindex $pw 1] + 4.0}]
    }
    junction DD$k ps2dn vss dnw$k [tub $rows [list $nw]]
    return [expr {$x - 4.0 + $TUBGAP}]
}

# MIM: square of side a at (x, y), top plate on met4 (bottom plate met3 drawn apart)
proc mimtop {x y a} {
    R mimcap $x $y [expr {$x + $a}] [expr {$y + $a}]
    R mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $a - 0.2}] [expr {$y + $a - 0.2}]
    R metal4 [expr {$x + 0.19}] [expr {$y + 0.19}] [expr {$x + $a - 0.19}] [expr {$y + $a - 0.19}]
}

# MIM in the device row: bottom plate and top plate on stubs; both
# contacts 1.6 um or more from the MIM (capm.11); the plate at least 3 um
# wide, so that the two stubs clear each other. Returns the right edge.
proc kick {x a top bottom} {
    set aw [expr {max($a, 3.0)}]
    R metal3 $x 0 [expr {$x + $aw + 0.4}] [expr {$a + 2.4}]
    mimtop [expr {$x + 0.2}] 0.2 $a
    V via2 [expr {$x + 0.4}] [expr {$a + 1.8}] [expr {$x + 1.0}] [expr {$a + 2.3}]
    stub [expr {$x + 0.57}] [expr {$a + 1.8}] $bottom
    # top plate: met4 up to a met3 pad above the bottom plate
    set xt [expr {$x + $aw - 1.2}]
    R metal4 $xt [expr {$a - 0.4}] [expr {$xt + 0.8}] [expr {$a + 3.7}]
    R metal3 $xt [expr {$a + 2.9}] [expr {$xt + 0.8}] [expr {$a + 4.5}]
    V via3 [expr {$xt + 0.1}] [expr {$a + 3.0}] [expr {$xt + 0.7}] [expr {$a + 3.6}]
    V via2 [expr {$xt + 0.1}] [expr {$a + 3.8}] [expr {$xt + 0.7}] [expr {$a + 4.4}]
    stub [expr {$xt + 0.27}] [expr {$a + 3.8}] $top
    return [expr {$x + $aw + 0.4}]
}

# a MIM on a phase plate at (x, y), its top plate dropped on met4 at xd
# (DROP um wide: it crosses the channel) to its track
set DROP 1.0
proc plate_mim {x y a name xd} {
    global track DROP
    mimtop $x $y $a
    R metal4 $xd $track($name) [expr {$xd + $DROP}] [expr {$y + 0.6}]
    V via3 [expr {$xd + 0.2}] [expr {$track($name) + 0.1}] [expr {$xd + $DROP - 0.2}] [expr {$track($name) + 0.7}]
    reach $name $xd
    reach $name [expr {$xd + $DROP}]
}

# substrate guard ring (p-tap on vss) around the device row, one half of it:
# from x1 to the centre line, y1..y2, strips 0.5 um wide
proc strip {x1 y1 x2 y2} {
    R psubdiff $x1 $y1 $x2 $y2
    R psubdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    R locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    R viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    R metal1 [expr {$x1 + 0.105}] [expr {$y1 + 0.105}] [expr {$x2 - 0.105}] [expr {$y2 - 0.105}]
}
proc guard {x1 y1 y2} {
    strip $x1 $y1 0 [expr {$y1 + 0.5}]
    strip $x1 [expr {$y2 - 0.5}] 0 $y2
    strip $x1 $y1 [expr {$x1 + 0.5}] $y2
    V via1 [expr {$x1 + 0.12}] [expr {$y2 - 0.38}] [expr {$x1 + 0.38}] [expr {$y2 - 0.12}]
    stub [expr {$x1 + 0.12}] [expr {$y2 - 0.38}] vss
    R metal2 [expr {$x1 - 0.1}] [expr {$y2 - 0.43}] [expr {$x1 + 0.6}] [expr {$y2 + 0.65}]
}

# ---- heights and widths --------------------------------------------------------
# the device row's top: the tallest device (w + 1.4) or well MIM (a + 4.5)
set ROWTOP [expr {max([lindex $size(NMOS) 0], [lindex $size(PMOS) 0]) + 1.4}]
if {$ROWTOP > $TALL} { set ROWTOP [expr {$ROWTOP + 1.3}] }
set ROWTOP [expr {max($ROWTOP, $side_of(WELL) + 4.5)}]
set GUARD [expr {$ROWTOP + 5.0}]
set TRACK0 [expr {$GUARD + 0.6}]
set i 0
foreach net $order { set track($net) [expr {$TRACK0 + $i * $PITCH}]; incr i }
set TOP [expr {$TRACK0 + $i * $PITCH}]
# MIM rows above the channel, from the centre outward: the gate-phase plate
# (the two gate MIMs stacked, the upper one 3 um toward the centre so that
# its drop passes beside the lower one), then the phase plate with the
# stage-2 and stage-1 flying MIMs
set Y0 [expr {$TOP + 3.0}]
set GATE_X [expr {-8.0 - 1.6 - 3.0 - $side_of(GATE) - 1.6}]
set PLATE_X [expr {$GATE_X - 1.6 - 2.0}]
set HALFW [expr {-$PLATE_X + 2 * $side_of(FLY) + 5.2}]

# ---- the device row of one half, with the A half's names --------------------------
# from the outer edge toward the centre: stage 1, then stage 2 with the
# stage-2 gate-plate nets' devices nearest the centre (the gate-plate MIM
# drops, the crossovers and the twin restore there): their parasitic
# capacitance costs the most output current (extracted, slow_cold)
proc devrow {x} {
    global side side_of WELLGAP
    set B [expr {$side < 0}]
    set h [expr {$B ? "b" : "a"}]
    set H [string toupper $h]
    # stage-1 tub: selector; p-well pw1 with the restore, p-well selector, gate-plate restore
    set sel [expr {$B ? [list [D plvt TUB1 vin v1 dnw1]] : [list [D plvt TUB1 v1 vin dnw1]]}]
    set x [stage_tub 1 $sel [list [list pw1 DW1 pw1 [list \
        [D nlvt NMOS t1b vin t1a] [D nlvt PSEL t1b t1a pw1] [D nlvt RESTORE g1b vin g1a]]]] $x]
    # substrate: stage-1 top-plate ground and gate-plate floor
    set r [row $x p vss [list [D nlvt GROUND pd vss t1a] [D nlvt CLAMP pdb g1a vin]]]
    set x [expr {[lindex $r 1] + $WELLGAP}]
    # stage-1 PMOS switch in its n-well with its return, bound and opener
    # (standard Vt), then its kick and well MIMs
    set x [pwell_row 1 v1 p OPEN $x]
    set x [expr {[kick $x $side_of(KICK) nw1a g1a] + 2.0}]
    set x [expr {[kick $x $side_of(WELL) nw1a v1] + 2.0}]
    # stage-2 tub: selector; the top-plate ground's own p-well; p-well pw2
    set sel [expr {$B ? [list [D plvt TUB2 v1 vout dnw2]] : [list [D plvt TUB2 vout v1 dnw2]]}]
    set x [stage_tub 2 $sel [list \
        [list pgt2a DGT2$H pgt2$h [list [D nlvt GROUND pd vss t2a] [D nlvt BOUNDW t2a vss pgt2a] \
                                        [D nlvt BOUNDW vss t2a pgt2a]]] \
        [list pw2 DW2 pw2 [list [D nlvt NMOS t2b v1 t2a] [D nlvt PSEL t2b t2a pw2]]]] $x]
    # the stage-2 gate-plate nets' devices, nearest the centre: kick MIM,
    # PMOS n-well, gate-plate floor, and the gate-plate restore in a small
    # stage-2 tub of its own (its p-well is pw2)
    set x [expr {[kick $x $side_of(WELL) nw2a vout] + 2.0}]
    set x [expr {[kick $x $side_of(KICK) nw2a g2a] + $WELLGAP}]
    set x [pwell_row 2 vout plvt BOUND $x]
    set r [row $x p vss [list [D nlvt CLAMP pdb g2a vin]]]
    set x [expr {[lindex $r 1] + $::TUBGAP}]
    set x [stage_tub 2 {} [list [list pw2 DW2 pw2 [list [D nlvt RESTORE g2b v1 g2a]]]] $x]
    return $x
}

# a PMOS switch of stage k in its own n-well with its return, bound and
# bound opener (kind and size of the opener given); returns the x after it
proc pwell_row {k high open okey x} {
    global side WELLGAP
    set h [expr {$side < 0 ? "b" : "a"}]
    set H [string toupper $h]
    set np [row $x n nw${k}a [list [D plvt PMOS g${k}a $high t${k}a] \
                                   [D plvt RETURN t${k}a dnw$k nw${k}a] \
                                   [D plvt BOUND t${k}b rs${k}a nw${k}a] \
                                   [D $open $okey pd t${k}a rs${k}a]]]
    nwell_region $np
    junction DN$k$H pd2nw vss nw$k$h [well $np]
    return [expr {[lindex $np 1] + 1.0 + $WELLGAP}]
}

# the row's length, from a dry run that paints nothing
set DRY 1
set ROWLEN [devrow 0.0]
set DRY 0
set ROWSTART [expr {-$MIDGAP - 2.6 + $TUBGAP - $ROWLEN}]
set HALFW [expr {max($HALFW, 4.0 + $OUTER - $ROWSTART)}]

proc half {} {
    global side track TW HALFW side_of GUARD Y0 GATE_X PLATE_X ROWSTART
    set x [devrow $ROWSTART]
    puts "half: device row from $ROWSTART to $x"
    guard -$HALFW -5.5 $GUARD

    # ---- phase plates and MIMs ----
    set a $side_of(FLY)
    R metal3 [expr {$PLATE_X - 2 * $a - 5.2}] $Y0 $PLATE_X [expr {$Y0 + $a + 0.8}]
    set ym [expr {$Y0 + 0.4}]
    set x [expr {$PLATE_X - 1.6 - $a}]
    plate_mim $x $ym $a t2a [expr {$x + $a - 3.0}]
    set x [expr {$x - 2.0 - $a}]
    plate_mim $x $ym $a t1a [expr {$x + $a - 3.0}]
    set g $side_of(GATE)
    R metal3 [expr {$GATE_X - 1.6}] $Y0 [expr {$GATE_X + $g + 4.6}] [expr {$Y0 + 2 * $g + 2.8}]
    plate_mim $GATE_X $ym $g g2a [expr {$GATE_X + $g - 3.0}]
    plate_mim [expr {$GATE_X + 3.0}] [expr {$ym + $g + 2.0}] $g g1a [expr {$GATE_X + $g + 0.6}]
}

foreach side {1 -1} { half }
set side 1

# ---- unpaired devices, beyond the outer tubs -----------------------------------------
# A end: the pd inverter's PMOS in its n-well on vin; the inverter's NMOS and
# the stage-1 p-well's power-down NMOS on the substrate
set x [expr {$ROWSTART - $OUTER}]
set r [row $x n vin [list [D plvt INVP pd vin pdb]]]
nwell_region $r
junction DNI pd2nw vss vin [well $r]
set x [expr {[lindex $r 1] + 3.0}]
set r [row $x p vss [list [D n INV pd vss pw1] [D n INV pd vss pdb]]]
if {[lindex $r 1] > $ROWSTART - 10.0} { error "the unpaired devices run into the A half's outer tub" }
# B end: the v1 ground in its own p-well in a stage-2 tub
set x [expr {-$ROWSTART + 14.0}]
set x [stage_tub 2 {} [list [list pgv1 DGV1 pgv1 [list [D nlvt GROUND pd vss v1] \
        [D nlvt BOUNDW v1 vss pgv1] [D nlvt BOUNDW vss v1 pgv1]]]] $x]
if {$x - $TUBGAP + 3.2 > $HALFW - 3.0} { error "the v1 ground's tub runs out of the cell" }

# ---- channel: each track over the span of its connections ---------------------------
# shared nets run through the centre; each half's own nets over their
# connections; the cross-coupled pairs to their crossovers at |x| 6
foreach name $order {
    set y $track($name)
    set spans {}
    foreach s {1 -1} {
        if {[info exists lo($s,$name)]} { lappend spans [list $s $lo($s,$name) $hi($s,$name)] }
    }
    if {$spans eq {}} { error "track $name has no connection" }
    if {[lsearch $shared $name] >= 0} {
        set xs {}
        foreach sp $spans { lappend xs {*}[lrange $sp 1 2] }
        set x1 [expr {min(-0.5, [tcl::mathfunc::min {*}$xs] - 1.0)}]
        set x2 [expr {max(0.5, [tcl::mathfunc::max {*}$xs] + 1.0)}]
        R metal3 $x1 $y $x2 [expr {$y + $TW}]
        continue
    }
    set pair [expr {[lsearch $pairs [string range $name 0 1]] >= 0}]
    foreach sp $spans {
        lassign $sp s a b
        if {$pair} {
            if {$s > 0} { R metal3 [expr {$a - 1.0}] $y -6.0 [expr {$y + $TW}] } else {
                          R metal3 6.0 $y [expr {$b + 1.0}] [expr {$y + $TW}] }
        } else {
            R metal3 [expr {$a - 1.0}] $y [expr {$b + 1.0}] [expr {$y + $TW}]
        }
    }
}

# crossovers: own track of A (y_o) to twin track of B (y_t), and back
foreach p $pairs {
    set yo $track(${p}a)
    set yt $track(${p}b)
    set h $TW
    # own of A -> twin of B: met3, met4 up at x 1.2..1.8, met3
    R metal3 -6.0 $yo 1.8 [expr {$yo + $h}]
    V via3 1.2 [expr {$yo + 0.1}] 1.8 [expr {$yo + 0.7}]
    R metal4 1.2 [expr {$yo + 0.1}] 1.8 [expr {$yt + 0.7}]
    V via3 1.2 [expr {$yt + 0.1}] 1.8 [expr {$yt + 0.7}]
    R metal3 1.2 $yt 6.0 [expr {$yt + $h}]
    # twin of A -> own of B: met3, met2 down at x -1.8..-1.2, met2 across, met3
    R metal3 -6.0 $yt -1.2 [expr {$yt + $h}]
    V via2 -1.8 [expr {$yt + 0.1}] -1.2 [expr {$yt + 0.7}]
    R metal2 -1.8 [expr {$yo + 0.1}] -1.2 [expr {$yt + 0.7}]
    R metal2 -1.8 [expr {$yo + 0.1}] 3.3 [expr {$yo + 0.7}]
    V via2 2.7 [expr {$yo + 0.1}] 3.3 [expr {$yo + 0.7}]
    R metal3 2.7 $yo 6.0 [expr {$yo + $h}]
}

# ---- port labels on metal ----------------------------------------------------------
foreach name {vin vout vss pd} {
    box values -0.5um $track($name)um 0.5um [expr {$track($name) + $TW}]um
    label $name c metal3
}
set xl [expr {$PLATE_X - 20.0}]
set xg [expr {$GATE_X + 1.0}]
foreach {s phase gate} {1 pa ga -1 pb gb} {
    box values [expr {$s * $xl - 0.5}]um [expr {$Y0 + 0.05}]um [expr {$s * $xl + 0.5}]um [expr {$Y0 + 0.3}]um
    label $phase c metal3
    box values [expr {$s * $xg - 0.5}]um [expr {$Y0 + 0.05}]um [expr {$s * $xg + 0.5}]um [expr {$Y0 + 0.3}]um
    label $gate c metal3
}
port makeall

# ---- the drawn junctions ---------------------------------------------------------
# a subcircuit that a bench ties to the cell's inner nets: Magic extracts no
# well junction, so LVS and the extraction leave them out
set jnets {vss vin pw1 pw2 nw1a nw1b nw2a nw2b dnw1 dnw2 pgt2a pgt2b pgv1}
set f [open sunlift_pump.junctions.spice w]
puts $f "* sunlift_pump drawn well junctions (area um2, perimeter um), from sunlift_pump.tcl"
puts $f ".subckt sunlift_pump_junctions $jnets"
array set card {pw2dn sunlift_pw2dn_norz ps2dn sky130_fd_pr__model__parasitic__diode_ps2dn
                pd2nw sky130_fd_pr__model__parasitic__diode_pd2nw}
foreach name [lsort [array names junctions]] {
    lassign $junctions($name) model anode cathode a p
    foreach n [list $anode $cathode] {
        if {[lsearch $jnets $n] < 0} { error "junction $name on $n, not a port of the subcircuit" }
    }
    puts $f [format "X%s %s %s %s area=%.1f perim=%.1f" $name $anode $cathode $card($model) $a $p]
    puts [format "junction %s %s %s-%s area %.1f um2 perimeter %.1f um" $name $model $anode $cathode $a $p]
}
puts $f ".ends sunlift_pump_junctions"
close $f

select top cell
set bb [box values]
puts [format "cell %.1f x %.1f um" [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] \
                                 [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]]
save sunlift_pump
gds write sunlift_pump
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
quit -noprompt
