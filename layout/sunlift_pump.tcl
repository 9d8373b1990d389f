# ---------------------------------------------------------------------------
# sunlift_pump.tcl  Magic script that draws the pump core
# ---------------------------------------------------------------------------
# Run by `make layout` in build/layout: magic -dnull -noconsole -rcfile
# sky130A.magicrc sunlift_pump.tcl; writes sunlift_pump.mag and .gds there.
#
# Floorplan (um; the cell's centre line is x = 0, A half on the left, B its
# mirror image on the right, drawn by the same code with x negated):
#   y < 16      one row of devices, from the outer edge: the stage-1 tub,
#               the plate ground, the stage-2 tub, the two PMOS n-wells,
#               the kick MIMs; a substrate guard ring around it. The
#               stage-1 p-well's power-down pair (MWP, MWN) sits astride
#               the centre line, one device each side.
#   16 .. 44    channel: one met3 track a net; every device terminal rises
#               to its track on a met2 stub
#   y > 47      the phase plate (met3) under the flying MIMs, whose top
#               plates drop to their tracks on met4
# Each stage's shared p-well is two islands, one a half, joined by its
# track. The two cross-coupled pairs swap halves at the centre
# (crossovers), and the B tub selectors swap gate and source: with MWP and
# MWN the only shapes not mirrored.

# a fresh cell: load would read the last run's .mag and paint over it
file delete -force sunlift_pump.mag
load sunlift_pump -force
snap internal

# one stage's tub from x: the selector's n-well region, then the NMOS
# p-well island on pwell; returns the x after it
proc stage_tub {B k low high pwell x} {
    if {$B} { set sel [D plvt SELECT $low $high dnw$k] } else { set sel [D plvt SELECT $high $low dnw$k] }
    set nw [row $x n dnw$k [list $sel]]
    set x [expr {[lindex $nw 1] + 4.0}]
    set pw [row $x p $pwell [list [D nlvt NMOS t${k}b $low t${k}a]]]
    junction DD$k ps2dn vss dnw$k [tub [list $pw] [list $nw]]
    junction DW$k pw2dn $pwell dnw$k [well $pw]
    return [expr {[lindex $pw 1] + 10.0}]
}

# paint or erase one rectangle, um, mirrored by side
set side 1
proc B {x1 y1 x2 y2} {
    global side
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    box values ${a}um ${y1}um ${b}um ${y2}um
}
proc R {layer x1 y1 x2 y2} { B $x1 $y1 $x2 $y2; paint $layer }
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

# channel tracks, lowest nearest the devices: the nets of the centre
# devices first (their stubs then stay below the crossovers), then each
# cross-coupled pair (own, twin) with a quiet rail between its two tracks
set TRACK0 16.0
set PITCH 2.0
set TW 0.8
set order {pd vss pw1 vin t1a dnw1 t1b nw1a v1 t2a dnw2 t2b nw2a vout}
set i 0
foreach net $order {
    if {$net ne "-"} { set track($net) [expr {$TRACK0 + $i * $PITCH}] }
    incr i
}
set TOP [expr {$TRACK0 + $i * $PITCH}]
set shared {vin v1 vout vss pd pw1 dnw1 dnw2}
# device sizes (xschem/gen_pump.py): per-finger width, fingers, length, um
array set size {
    NMOS     {10 48 0.35}
    PMOS     {12 12 0.35}
    RETURN   {1 1 0.35}
    SELECT   {1 1 1.0}
    WELLUP   {4 1 1.0}
    PDGROUND {1 1 0.5}
}
# MIM sides, um: flying, kicks
array set side_of {FLY 85.2 KICK 4.0}
# half width: the MIM row (see half) and 1.6 um of phase plate beyond it
set HALFW [expr {10.0 + 2.0 * (2.0 + $side_of(FLY)) + 1.6}]
# a device row entry: kind, size, gate, source, drain
proc D {kind key g s d} {
    global size
    return [list $kind {*}$size($key) $g $s $d]
}
set pairs {t1 t2}

# nets of the B half as the A half's names: the B twin of SP1A and SP2A
# swaps gate and source (both on shared rails)
proc net {name} { return $name }

# met2 stub from (x, y) up to a net's track, via2 there
proc stub {x y name} {
    global track TW reach
    set yt $track($name)
    if {![info exists reach($name)] || $x < $reach($name)} { set reach($name) $x }
    R metal2 $x $y [expr {$x + 0.26}] [expr {$yt + $TW - 0.1}]
    V via2 [expr {$x - 0.17}] [expr {$yt + 0.1}] [expr {$x + 0.43}] [expr {$yt + 0.7}]
}

# MOS with nf vertical fingers of width w and length l, diff from x0 at y 0.
# Gates joined by a poly bar above the diff, contacted at its left end;
# even stripes (sources) joined on met2 across the diff, odd ones (drains)
# on met1 above the bar. Returns the right edge.
proc mos {kind x0 w nf l g s d} {
    array set fet {n nmos nlvt nmoslvt plvt pmoslvt}
    set p [expr {$l + 0.29}]
    set X [expr {0.29 + $nf * $p}]
    if {$kind eq "plvt"} { set dif pdiff; set con pdiffc } else { set dif ndiff; set con ndiffc }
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

# a row of devices from x with its tap strip; devices: {kind w nf l g s d}
# Returns {xmin xmax ymax}.
proc row {x tapkind body devices} {
    set xa $x
    set x [expr {$x + 0.8}]
    set ymax 0
    foreach dev $devices {
        lassign $dev kind w nf l g s d
        set x [expr {[mos $kind [expr {$x + 0.85}] $w $nf $l $g $s $d] + 0.6}]
        set ymax [expr {max($ymax, $w + 1.4)}]
    }
    tap $tapkind $xa $x $body
    return [list $xa $x $ymax]
}

# MIM: square of side a at (x, y), top plate on met4 (bottom plate met3 drawn apart)
proc mimtop {x y a} {
    R mimcap $x $y [expr {$x + $a}] [expr {$y + $a}]
    R mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $a - 0.2}] [expr {$y + $a - 0.2}]
    R metal4 [expr {$x + 0.19}] [expr {$y + 0.19}] [expr {$x + $a - 0.19}] [expr {$y + $a - 0.19}]
}

# kick MIM in the device row: bottom plate and top plate on stubs; both
# contacts 1.6 um or more from the MIM (capm.11)
proc kick {x a top bottom} {
    R metal3 $x 0 [expr {$x + $a + 0.4}] [expr {$a + 2.4}]
    mimtop [expr {$x + 0.2}] 0.2 $a
    V via2 [expr {$x + 0.4}] [expr {$a + 1.8}] [expr {$x + 1.0}] [expr {$a + 2.3}]
    stub [expr {$x + 0.57}] [expr {$a + 1.8}] $bottom
    # top plate: met4 up to a met3 pad above the bottom plate
    set xt [expr {$x + $a - 1.2}]
    R metal4 $xt [expr {$a - 0.4}] [expr {$xt + 0.8}] [expr {$a + 3.7}]
    R metal3 $xt [expr {$a + 2.9}] [expr {$xt + 0.8}] [expr {$a + 4.5}]
    V via3 [expr {$xt + 0.1}] [expr {$a + 3.0}] [expr {$xt + 0.7}] [expr {$a + 3.6}]
    V via2 [expr {$xt + 0.1}] [expr {$a + 3.8}] [expr {$xt + 0.7}] [expr {$a + 4.4}]
    stub [expr {$xt + 0.27}] [expr {$a + 3.8}] $top
    return [expr {$x + $a + 0.4}]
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

# a tub (deep n-well) over the p-well islands and n-well regions given as
# {xmin xmax ymax}, in order of x: nwell everywhere in it but on the islands.
# Drawn before nothing else covers it: nwell painted over ndiff turns it to pdiff.
proc tub {islands nregions} {
    set xs {}; set ys {}
    foreach r [concat $islands $nregions] { lappend xs {*}[lrange $r 0 1]; lappend ys [lindex $r 2] }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 2.6}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 2.6}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 2.6}]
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
proc nwell_region {r} {
    lassign $r a b y
    R nwell [expr {$a - 1.0}] -1.85 [expr {$b + 1.0}] [expr {$y + 1.0}]
}
# the well rect of a row: {xmin xmax ymax} -> {x1 y1 x2 y2}
proc well {r} {
    lassign $r a b y
    return [list [expr {$a - 1.0}] -1.85 [expr {$b + 1.0}] [expr {$y + 1.0}]]
}

# drawn well junctions: area (um2) and perimeter (um), summed by name
proc junction {name model anode cathode rect} {
    global junctions
    lassign $rect x1 y1 x2 y2
    set a [expr {($x2 - $x1) * ($y2 - $y1)}]
    set p [expr {2 * (($x2 - $x1) + ($y2 - $y1))}]
    if {[info exists junctions($name)]} {
        lassign $junctions($name) m an ca a0 p0
        set a [expr {$a + $a0}]; set p [expr {$p + $p0}]
    }
    set junctions($name) [list $model $anode $cathode $a $p]
}

# a MIM on the phase plate at (x, y), its top plate dropped on met4 at xd
# to its track
proc plate_mim {x y a name xd} {
    global track reach
    mimtop $x $y $a
    R metal4 $xd $track($name) [expr {$xd + 2.0}] [expr {$y + 0.6}]
    V via3 [expr {$xd + 0.2}] [expr {$track($name) + 0.1}] [expr {$xd + 1.8}] [expr {$track($name) + 0.7}]
    if {$xd < $reach($name)} { set reach($name) $xd }
}

proc half {} {
    global side track TW TOP pairs shared HALFW reach side_of
    array unset reach
    set B [expr {$side < 0}]
    set h [expr {$B ? "b" : "a"}]
    set H [string toupper $h]
    # ---- device row, from the outer edge toward the centre ----
    set x [expr {-$HALFW + 4.0}]
    # stage-1 tub: n-well region with the selector, p-well island pw1
    # (shared with the B half's island through the pw1 track)
    set x [stage_tub $B 1 vin v1 pw1 $x]
    # substrate: plate ground
    set r [row $x p vss [list [D n PDGROUND pd vss t1a]]]
    set x [expr {[lindex $r 1] + 10.0}]
    # stage-2 tub: n-well region with the selector, p-well island on v1
    set x [stage_tub $B 2 v1 vout v1 $x]
    # PMOS switches, each stage in its own n-well with its return device
    foreach {k high} {1 v1 2 vout} {
        set np [row $x n nw${k}a [list [D plvt PMOS t${k}b $high t${k}a] \
                                       [D plvt RETURN t${k}a $high nw${k}a]]]
        nwell_region $np
        junction DN$k$H pd2nw vss nw$k$h [well $np]
        set x [expr {[lindex $np 1] + 6.0}]
    }
    # kick MIMs
    set x [expr {[kick [expr {$x - 4.0}] $side_of(KICK) nw1a t1b] + 2.0}]
    set x [kick $x $side_of(KICK) nw2a t2b]
    puts "half: device row ends at $x"
    guard -$HALFW -5.5 16.1

    # ---- phase plate and flying MIMs ----
    set y0 [expr {$TOP + 3.0}]
    R metal3 -$HALFW $y0 -8.0 [expr {$y0 + 86.0}]
    set ym [expr {$y0 + 0.4}]
    set a $side_of(FLY)
    set x [expr {-10.0 - $a}]
    plate_mim $x $ym $a t2a [expr {$x + $a - 3.0}]
    set x [expr {$x - 2.0 - $a}]
    plate_mim $x $ym $a t1a [expr {$x + $a - 3.0}]

    # ---- channel: each track from its outermost connection to the centre ----
    foreach {name y} [array get track] {
        if {![info exists reach($name)]} continue
        set x1 [expr {$reach($name) - 1.0}]
        if {[lsearch $shared $name] >= 0} {
            R metal3 $x1 $y 0 [expr {$y + $TW}]
        } elseif {[lsearch $pairs [string range $name 0 1]] >= 0} {
            R metal3 $x1 $y -6.0 [expr {$y + $TW}]
        } else {
            R metal3 $x1 $y -1.0 [expr {$y + $TW}]
        }
    }
}

foreach side {1 -1} { half }
set side 1

# the stage-1 p-well's power-down pair, one each, astride the centre line:
# MWP in its own n-well on vin, MWN on the substrate
set r [row -7.5 n vin [list [D plvt WELLUP pd vin pw1]]]
nwell_region $r
row 4.0 p vss [list [D n PDGROUND pd vss pw1]]

# crossovers: own track of A (y_o) to twin track of B (y_t), and back
foreach p $pairs {
    set yo $track(${p}a)
    set yt $track(${p}b)
    set h [expr {$TW}]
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

# port labels on metal
foreach name {vin vout vss pd} {
    R metal3 -0.5 $track($name) 0.5 [expr {$track($name) + $TW}]
    label $name c metal3
}
set y0 [expr {$TOP + 3.0}]
box values -30um [expr {$y0 + 0.05}]um -29um [expr {$y0 + 0.3}]um
label pa c metal3
box values 29um [expr {$y0 + 0.05}]um 30um [expr {$y0 + 0.3}]um
label pb c metal3
port makeall

# the drawn junctions, as a subcircuit that a bench ties to the cell's inner
# nets: Magic extracts no well junction, so LVS and the extraction leave them out
set f [open sunlift_pump.junctions.spice w]
puts $f "* sunlift_pump drawn well junctions (area um2, perimeter um), from sunlift_pump.tcl"
puts $f ".subckt sunlift_pump_junctions vss pw1 v1 nw1a nw1b nw2a nw2b dnw1 dnw2"
array set card {pw2dn sunlift_pw2dn_norz ps2dn sky130_fd_pr__model__parasitic__diode_ps2dn
                pd2nw sky130_fd_pr__model__parasitic__diode_pd2nw}
foreach name [lsort [array names junctions]] {
    lassign $junctions($name) model anode cathode a p
    puts $f [format "X%s %s %s %s area=%.1f perim=%.1f" $name $anode $cathode $card($model) $a $p]
    puts [format "junction %s %s %s-%s area %.1f um2 perimeter %.1f um" $name $model $anode $cathode $a $p]
}
puts $f ".ends sunlift_pump_junctions"
close $f

select top cell
save sunlift_pump
gds write sunlift_pump
drc style drc(full)
drc check
drc catchup
puts "DRC errors: [drc list count total]"
quit -noprompt
