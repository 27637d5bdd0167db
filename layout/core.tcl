# touchrx core, drawn with the sky130 device generators

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

set outdir [file normalize build/layout]
file mkdir $outdir
foreach old [glob -nocomplain $outdir/*.mag] { file delete $old }
cd $outdir

load core
box 0 0 0 0
snap internal
drc off

# Channels and trunks
#
# Every terminal leaves its device as a metal2 stub at its own height and
# ends on its net's metal3 trunk. A side column's trunks run over its own
# devices, which use no metal above metal2. Trunks of nets that reach more
# than one channel continue to the metal4 spine.

set pitch 0.8
array set track {}
array set hits {}

proc channel {name x0 dir nets} {
    set i 0
    foreach net $nets {
        set ::track($name,$net) [expr {$x0 + $dir * $i * $::pitch}]
        incr i
    }
    return [expr {$x0 + $dir * ($i - 1) * $::pitch}]
}

proc hook {ch net x y} {
    if {![info exists ::track($ch,$net)]} {
        puts "LAYOUT ERROR: no track for $net in channel $ch"
        return
    }
    set xt $::track($ch,$net)
    set ext [expr {$xt > $x ? 0.23 : -0.23}]
    rect metal2 $x [expr {$y - 0.2}] [expr {$xt + $ext}] [expr {$y + 0.2}]
    via2 $xt $y
    lappend ::hits($ch,$net) $y
}

# Device cells, one generator call per size

array set defs {}

proc devdef {device args} {
    set key [concat $device $args]
    if {![info exists ::defs($key)]} {
        box 0 0 0 0
        set inst scratch[array size ::defs]
        magic::gencell sky130::sky130_fd_pr__$device $inst {*}$args
        set def [instance list celldef $inst]
        select cell $inst
        delete
        set ::defs($key) $def
    }
    return $::defs($key)
}

proc place {def name x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent [u $x] [u $y]
    } else {
        getcell $def $orient child 0 0 parent [u $x] [u $y]
    }
    identify $name
}

# MOSFET geometry about the cell origin
#
# The offsets are those of the generator's cells with gate contacts on top
# only and a guard ring: p is the finger pitch, ring the centre of the
# ring's side, rtop and rbot the ring's outer edges.
proc mosgeo {model w l nf} {
    if {[string match p* $model]} {
        set yoff -0.18; set goff 0.32; set rtop 0.75
    } else {
        set yoff -0.155; set goff 0.275; set rtop 0.7
    }
    set p [expr {$l + 0.29}]
    # minimum-length fingers sit at the S/D contact pitch, except a lone finger
    if {$nf > 1 && $p < 0.48} { set p 0.48 }
    set half [expr {$nf * $p / 2.0 + 0.145}]
    set top [expr {$yoff + $w / 2.0}]
    set bot [expr {$yoff - $w / 2.0}]
    dict create p $p half $half top $top bot $bot gate [expr {$top + $goff}] \
        ring [expr {$half + 0.425}] rtop [expr {$top + $rtop + 0.17}] \
        rbot [expr {$bot - 0.56}] mid $yoff
}

# Extent with stubs, below and above
proc mosspan {model w l nf} {
    set g [mosgeo $model $w $l $nf]
    set below [expr {-[dict get $g rbot] + 1.5}]
    set above [expr {[dict get $g rtop] + 0.9}]
    list $below $above [expr {[dict get $g ring] + 0.3}]
}

# Guarded MOSFET wired to its channel
proc mos {name model w l nf x y d g s b ch dir} {
    set def [devdef $model w $w l $l nf $nf guard 1 topc 1 botc 0]
    place $def $name $x $y
    set geo [mosgeo $model $w $l $nf]
    dict with geo {}
    set ytop [expr {$y + $top}]
    set ybot [expr {$y + $bot}]

    # gate
    set ygp [expr {$y + $gate}]
    set hl [expr {$l / 2.0 - 0.02}]
    set x0 [expr {$x - ($nf - 1) * $p / 2.0}]
    set x1 [expr {$x + ($nf - 1) * $p / 2.0}]
    rect metal1 [expr {$x0 - $hl}] [expr {$ygp - 0.115}] [expr {$x1 + $hl}] [expr {$ygp + 0.115}]
    set yg [expr {$y + $rtop + 0.5}]
    rect metal1 [expr {$x - 0.13}] $ygp [expr {$x + 0.13}] [expr {$yg + 0.19}]
    via1 $x $yg
    hook $ch $g $x $yg

    # sources and drains dropped below the ring
    set ys [expr {$y + $rbot - 0.45}]
    set yd [expr {$ys - 0.8}]
    set first [expr {$x - $nf * $p / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$first + $i * $p}]
        set yv [expr {$i % 2 ? $yd : $ys}]
        rect metal1 [expr {$xs - 0.115}] $ybot [expr {$xs + 0.115}] $yv
        via1 $xs $yv
    }
    set last [expr {$first + $nf * $p}]
    set lastd [expr {$first + (($nf % 2) ? $nf : $nf - 1) * $p}]
    set lasts [expr {$first + (($nf % 2) ? $nf - 1 : $nf) * $p}]
    set firstd [expr {$first + $p}]
    if {$dir > 0} {
        rect metal2 $first [expr {$ys - 0.2}] $lasts [expr {$ys + 0.2}]
        hook $ch $s $lasts $ys
        if {$nf > 1} { rect metal2 $firstd [expr {$yd - 0.2}] $lastd [expr {$yd + 0.2}] }
        hook $ch $d $lastd $yd
    } else {
        rect metal2 $first [expr {$ys - 0.2}] $lasts [expr {$ys + 0.2}]
        hook $ch $s $first $ys
        if {$nf > 1} { rect metal2 $firstd [expr {$yd - 0.2}] $lastd [expr {$yd + 0.2}] }
        hook $ch $d $firstd $yd
    }

    # bulk through the guard ring
    set xb [expr {$x + $dir * $ring}]
    litap $xb [expr {$y + $mid}]
    hook $ch $b $xb [expr {$y + $mid}]
}

# Devices stacked along a column
proc stack {ch dir x y step devices} {
    foreach dev $devices {
        lassign $dev name model w l nf d g s b iso
        lassign [mosspan $model $w $l $nf] below above
        # room for the deep n-well, its ring and 6.3 um to the next one
        if {$iso ne ""} {
            set below [expr {$below + 4.0}]
            set above [expr {$above + 4.0}]
        }
        if {$step > 0} {
            set yc [expr {$y + $below}]
            set y [expr {$yc + $above + 0.6}]
        } else {
            set yc [expr {$y - $above}]
            set y [expr {$yc - $below - 0.6}]
        }
        mos $name $model $w $l $nf $x $yc $d $g $s $b $ch $dir
        if {$iso ne ""} { isolate $x $yc $model $w $l $nf $ch $dir }
    }
    return $y
}

# Substrate guard ring
proc guardring {x1 y1 x2 y2 ch dir} {
    foreach y [list $y1 $y2] {
        tapstrip psub [expr {$x1 + 1.0}] [expr {$x2 - 1.0}] $y
    }
    foreach x [list $x1 $x2] {
        rect psubdiff [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        rect psubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        rect locali [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        m1strap $x [expr {$y1 + 0.6}] $x [expr {$y2 - 0.6}]
    }
    set xt [expr {$dir > 0 ? $x2 : $x1}]
    set yt [expr {($::yup + $::ydn) / 2.0}]
    litap $xt $yt
    hook $ch vss $xt $yt
}

# Metal4 strap onto a trunk
proc strap {ch net x y} {
    set xt $::track($ch,$net)
    set ext [expr {$xt > $x ? 0.22 : -0.22}]
    rect metal4 $x [expr {$y - 0.3}] [expr {$xt + $ext}] [expr {$y + 0.3}]
    via3 $xt $y
    lappend ::hits($ch,$net) $y
}

# MIM capacitor over an array, both plates strapped on metal4 to the
# centre channel on its side; the top plate leaves up or down (vert). A capacitor
# strapped to the left is mirrored so that its bottom-plate strip faces
# the channel and the top-plate strap never crosses it.
proc mimover {name w x y top bot side vert} {
    set ch [expr {$side < 0 ? $::chA : $::chB}]
    set def [devdef cap_mim_m3_1 w $w l $w]
    place $def $name $x $y [expr {$side < 0 ? "h" : ""}]
    set h [expr {$w / 2.0}]
    strap $ch $bot [expr {$x + $side * ($h + 0.67)}] $y
    set yo [expr {$y + $vert * ($h + 1.5)}]
    rect metal4 [expr {$x - 1.0}] [expr {$y + $vert * ($h - 1.0)}] [expr {$x + 1.0}] $yo
    strap $ch $top $x $yo
}

# Array track out to its channels
proc trackout {net y x1 x2 side} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    if {[string match *a* $side]} { hook $::chA $net $x1 $y }
    if {[string match *b* $side]} { hook $::chB $net $x2 $y }
}

proc netside {net} {
    if {[string match *_a $net]} { return a }
    if {[string match *_b $net]} { return b }
    if {[info exists ::sidenet($net)]} { return $::sidenet($net) }
    return ab
}

# Z-mirror row, two-finger units on one diffusion
proc zrow {name model w l x y units rail gnets dnets} {
    set nf [expr {2 * [llength $units]}]
    set def [devdef $model w $w l $l nf $nf guard 0 topc 1 botc 0]
    place $def $name $x $y
    set geo [mosgeo $model $w $l $nf]
    dict with geo {}
    set first [expr {$x - $nf * $p / 2.0}]
    set ygp [expr {$y + $gate}]
    set hl [expr {$l / 2.0 - 0.02}]
    set x1 [expr {$first - 1.0}]
    set x2 [expr {$first + $nf * $p + 1.0}]

    # tracks: drains over the diffusion, gates above the gate contacts
    set i 0
    foreach net $dnets {
        set yt($net,d) [expr {$y + $top - 1.0 - $i * 1.0}]
        trackout $net $yt($net,d) $x1 $x2 [netside $net]
        incr i
    }
    set i 0
    foreach net $gnets {
        set yt($net,g) [expr {$ygp + 1.4 + $i * 0.6}]
        trackout $net $yt($net,g) $x1 $x2 [netside $net]
        incr i
    }

    set k 0
    foreach unit $units {
        lassign $unit dnet gnet
        set xs [expr {$first + 2 * $k * $p}]
        set xd [expr {$xs + $p}]
        via1 $xs $yt($rail,d)
        via1 $xd $yt($dnet,d)
        rect metal1 [expr {$xs + $p / 2.0 - $hl}] [expr {$ygp - 0.115}] [expr {$xd + $p / 2.0 + $hl}] [expr {$ygp + 0.115}]
        rect metal1 [expr {$xd - 0.13}] $ygp [expr {$xd + 0.13}] $yt($gnet,g)
        via1 $xd $yt($gnet,g)
        incr k
    }
    via1 [expr {$first + $nf * $p}] $yt($rail,d)
    return [list [expr {$y + $bot}] [expr {$ygp + 0.8 + 0.6 * [llength $gnets]}] $x1 $x2 [expr {$ygp + 0.6}]]
}

# Balance array row
proc brow {name model w l x y cells rail gpre dpre flip} {
    set def [devdef $model w $w l $l nf 1 guard 0 topc 1 botc 0]
    set geo [mosgeo $model $w $l 1]
    dict with geo {}
    set ygp [expr {$y + $gate}]
    set n [llength $cells]
    set x1 [expr {$x - $n * $::bpitch / 2.0 - 0.5}]
    set x2 [expr {$x + $n * $::bpitch / 2.0 + 0.5}]

    set gnets {}
    foreach cell $cells {
        set conv [string index $cell 0]
        set bit [string index $cell 1]
        set net [expr {$bit eq "d" ? $rail : "$gpre$bit\_$conv"}]
        if {[lsearch $gnets $net] < 0} { lappend gnets $net }
    }
    # Each row has its A-B swapped twin of the other parity, so A's tracks come
    # first in one and B's in the other, and each net meets the same neighbours.
    set gnets [lsort $gnets]
    set first [expr {$flip ? "*_b" : "*_a"}]
    set second [expr {$flip ? "*_a" : "*_b"}]
    set gnets [concat [lsearch -all -inline $gnets $first] [lsearch -all -inline $gnets $second] \
        [lsearch -all -inline -not -regexp $gnets {_[ab]$}]]
    set i 0
    foreach net $gnets {
        set yt($net) [expr {$ygp + 0.8 + $i * 0.6}]
        trackout $net $yt($net) $x1 $x2 [netside $net]
        incr i
    }
    set yr [expr {$y + $bot - 0.6}]
    set ya [expr {$yr - 0.6}]
    set yb [expr {$ya - 0.6}]
    if {$flip} { lassign [list $yb $ya] ya yb }
    trackout $rail $yr $x1 $x2 ab
    trackout ${dpre}_a $ya $x1 $x2 a
    trackout ${dpre}_b $yb $x1 $x2 b

    set c 0
    foreach cell $cells {
        set conv [string index $cell 0]
        set bit [string index $cell 1]
        set xu [expr {$x + ($c - ($n - 1) / 2.0) * $::bpitch}]
        place $def ${name}_$c $xu $y
        set xs [expr {$xu - $p / 2.0}]
        set xd [expr {$xu + $p / 2.0}]
        if {$bit eq "d"} {
            set yd $yr
            set net $rail
        } else {
            set yd [expr {$conv eq "a" ? $ya : $yb}]
            set net "$gpre$bit\_$conv"
        }
        rect metal1 [expr {$xs - 0.115}] [expr {$y + $bot}] [expr {$xs + 0.115}] $yr
        via1 $xs $yr
        rect metal1 [expr {$xd - 0.115}] [expr {$y + $bot}] [expr {$xd + 0.115}] $yd
        via1 $xd $yd
        rect metal1 [expr {$xu - 0.13}] $ygp [expr {$xu + 0.13}] $yt($net)
        via1 $xu $yt($net)
        incr c
    }
    list [expr {min($ya, $yb) - 0.2}] [expr {$ygp + 0.2 + 0.6 * [llength $gnets]}] $x1 $x2
}

# Trunks and spine
proc finish {spiney} {
    array set chans {}
    foreach key [array names ::hits] {
        lassign [split $key ,] ch net
        lappend chans($net) $ch
    }
    # zp and zn side by side between two vss lines, so that each sees the same coupling
    set spinenets {}
    foreach net [lsort [array names chans]] {
        if {[llength $chans($net)] > 1 && $net ni {vss zn zp vbn}} { lappend spinenets $net }
    }
    lappend spinenets vss zn zp vss vbn
    set i 0
    foreach net $spinenets {
        lappend ys($net) [expr {$spiney + $i * $::pitch}]
        incr i
    }
    set trunks {}
    foreach key [array names ::hits] {
        lassign [split $key ,] ch net
        set x $::track($ch,$net)
        set pts $::hits($key)
        if {[info exists ys($net)]} {
            foreach yy $ys($net) {
                lappend pts $yy
                via3 $x $yy
            }
            lappend xs($net) $x
        }
        set lo [tcl::mathfunc::min {*}$pts]
        set hi [tcl::mathfunc::max {*}$pts]
        if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }
        rect metal3 [expr {$x - 0.22}] [expr {$lo - 0.22}] [expr {$x + 0.22}] [expr {$hi + 0.22}]
        lappend trunks [list $x $lo $hi $net]
    }
    foreach net [lsort -unique $spinenets] {
        set lo [tcl::mathfunc::min {*}$xs($net)]
        set hi [tcl::mathfunc::max {*}$xs($net)]
        foreach yy $ys($net) {
            rect metal4 [expr {$lo - 0.22}] [expr {$yy - 0.22}] [expr {$hi + 0.22}] [expr {$yy + 0.22}]
        }
    }

    # vss shields beside the zp and zn trunks, over their length, tied to both vss lines
    foreach key [array names ::track *,shield*] {
        set ch [lindex [split $key ,] 0]
        set pts [concat $ys(vss)]
        foreach net {zp zn} {
            if {[info exists ::hits($ch,$net)]} { set pts [concat $pts $::hits($ch,$net) $ys($net)] }
        }
        set x $::track($key)
        set lo [tcl::mathfunc::min {*}$pts]
        set hi [tcl::mathfunc::max {*}$pts]
        rect metal3 [expr {$x - 0.22}] [expr {$lo - 0.22}] [expr {$x + 0.22}] [expr {$hi + 0.22}]
        foreach yy $ys(vss) { via3 $x $yy }
        lappend trunks [list $x $lo $hi vss]
    }
    foreach t1 $trunks {
        foreach t2 $trunks {
            lassign $t1 xa la ha na
            lassign $t2 xb lb hb nb
            if {$na ne $nb && abs($xa - $xb) < 0.7 && $la < $hb + 0.8 && $lb < $ha + 0.8} {
                puts "LAYOUT ERROR: trunks $na and $nb collide at x $xa"
            }
        }
    }
    return [expr {$spiney + [llength $spinenets] * $::pitch}]
}

# Deep n-well and its n-well ring
proc isolate {x y model w l nf ch dir} {
    set geo [mosgeo $model $w $l $nf]
    dict with geo {}
    set x1 [expr {$x - $ring - 2.2}]
    set x2 [expr {$x + $ring + 2.2}]
    set y1 [expr {$y + $rbot - 2.2}]
    set y2 [expr {$y + $rtop + 2.2}]
    rect dnwell $x1 $y1 $x2 $y2
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1.5}] $x1 [expr {$y2 - 1.5}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 1.5}] $y2 [expr {$x2 - 1.5}] $y1 $x2 $y2] {
        rect nwell [expr {$a - 0.4}] [expr {$b - 0.4}] [expr {$c + 0.4}] [expr {$d + 0.4}]
    }
    set xt [expr {$dir > 0 ? $x2 - 0.75 : $x1 + 0.75}]
    set yt [expr {($y1 + $y2) / 2.0 + 3.0}]
    rect nsubdiff [expr {$xt - 0.085}] [expr {$y1 + 0.3}] [expr {$xt + 0.085}] [expr {$y2 - 0.3}]
    rect nsubdiffcont [expr {$xt - 0.085}] [expr {$y1 + 0.8}] [expr {$xt + 0.085}] [expr {$y2 - 0.8}]
    rect locali [expr {$xt - 0.085}] [expr {$y1 + 0.3}] [expr {$xt + 0.085}] [expr {$y2 - 0.3}]
    litap $xt $yt
    hook $ch vdd $xt $yt
}

# Device lists, written for conveyor A: @ is the conveyor letter in names,
# % its net suffix, X its port and ZP, ZN its own Z+ and Z- outputs

proc conveyor {side list} {
    if {$side eq "a"} {
        set map {@ A % _a X xa ZP zp ZN zn SNS sa}
    } else {
        set map {@ B % _b X xb ZP zn ZN zp SNS sb}
    }
    string map $map $list
}

set frontp {
    {XMPO@ pfet_01v8_lvt 20 1 10 dp% gp% X X}
    {XMPF@ pfet_01v8_lvt 13 1 2 vss va% gn% gn%}
    {XMPS@ pfet_01v8_lvt 18.75 1.25 6 gn% ib vdd vdd}
    {XMELD@ pfet_01v8_lvt 10 2 1 ed% ed% vdd vdd}
    {XMELO@ pfet_01v8_lvt 10 2 1 va% ed% vdd vdd}
    {XMPCF@ pfet_01v8_lvt 15 0.5 4 pl% vbp dn% vdd}
    {XMPSH@ pfet_01v8_lvt 5 1.25 6 pg% ib vdd vdd}
    {XMPCS@ pfet_01v8_lvt 5 1.25 6 ng% ib vdd vdd}
    {XMPSD@ pfet_01v8_lvt 5 1.25 6 q2% ib vdd vdd}
}
set frontn {
    {XMNO@ nfet_01v8_lvt 20 1 10 dn% gn% X X iso}
    {XMNF@ nfet_01v8_lvt 13 1 2 vdd va% gp% gp% iso}
    {XMEY@ nfet_01v8_lvt 10 1 2 ed% y et% vss}
    {XMEX@ nfet_01v8_lvt 10 1 2 va% X et% vss}
    {XMET@ nfet_01v8_lvt 10 2 1 et% nb vss vss}
    {XMNS@ nfet_01v8_lvt 18.75 2 1 gp% nb vss vss}
    {XMNCF@ nfet_01v8_lvt 10 0.5 1 ng% vbn dp% vss}
}
set shiftn {
    {XMNCS@ nfet_01v8_lvt 10 2 1 pl% nb vss vss}
    {XMNGS@ nfet_01v8_lvt 1 1.25 1 pg% vdd pl% vss}
    {XMNSD@ nfet_01v8_lvt 5 2 1 ql% nb vss vss}
    {XMNGD@ nfet_01v8_lvt 1 1.25 1 q2% vdd ql% vss}
}
set cascp {
    {XMPKP@ pfet_01v8_lvt 22 0.5 40 opp% vbp cpp% vdd}
    {XMPKM@ pfet_01v8_lvt 22 0.5 40 q1% vbp cpm% vdd}
    {XMPKD@ pfet_01v8_lvt 22 0.5 40 ql% vbp cpd% vdd}
    {XMPKI@ pfet_01v8_lvt 22 0.5 40 opm% vbp cpi% vdd}
}
set cascn {
    {XMNKP@ nfet_01v8_lvt 22 0.5 10 onp% vbn cnp% vss}
    {XMNKM@ nfet_01v8_lvt 22 0.5 10 ql% vbn cnm% vss}
}

# Sense steering: on switches into the TIA inputs, dumps to the rails
set steern {
    {XMRP@1 nfet_01v8 2.5 0.3 32 opp% sst% ZP vss}
    {XMRP@0 nfet_01v8 2.5 0.3 32 opm% sst% ZN vss}
    {XMRN@1 nfet_01v8 2.5 0.3 32 ZP sst% onp% vss}
    {XMRN@0 nfet_01v8 2.5 0.3 32 ZN sst% onm% vss}
    {XMDP@1 nfet_01v8 2.5 0.3 2 opp% ssb% vss vss}
    {XMDP@0 nfet_01v8 2.5 0.3 2 opm% ssb% vss vss}
}
set steerp {
    {XMDN@1 pfet_01v8 2.5 0.3 4 onp% sst% vdd vdd}
    {XMDN@0 pfet_01v8 2.5 0.3 4 onm% sst% vdd vdd}
}

# Balance bit drivers
proc drivers {side type} {
    set list {}
    for {set k 0} {$k < 5} {incr k} {
        if {$side eq "b"} {
            set pin bal$k
        } else {
            set pin [expr {$k == 4 ? "vdd" : "vss"}]
        }
        if {$type eq "p"} {
            lappend list [list XMIP1@$k pfet_01v8 0.84 0.15 1 bb$k% $pin vdd vdd]
            lappend list [list XMIP2@$k pfet_01v8 0.84 0.15 1 bt$k% bb$k% vdd vdd]
            lappend list [list XMSPP@$k pfet_01v8_lvt 0.42 0.35 1 pg% bt$k% pgt$k% vdd]
            lappend list [list XMSPU@$k pfet_01v8_lvt 0.42 0.35 1 pgt$k% bb$k% vdd vdd]
        } else {
            lappend list [list XMIN1@$k nfet_01v8 0.42 0.15 1 bb$k% $pin vss vss]
            lappend list [list XMIN2@$k nfet_01v8 0.42 0.15 1 bt$k% bb$k% vss vss]
            lappend list [list XMSNN@$k nfet_01v8_lvt 0.42 0.15 1 ng% bb$k% ngt$k% vss]
            lappend list [list XMSND@$k nfet_01v8_lvt 0.42 0.15 1 ngt$k% bt$k% vss vss]
        }
    }
    if {$type eq "p"} {
        lappend list {XMIP3@ pfet_01v8 0.84 0.15 1 ssb% SNS vdd vdd}
        lappend list {XMIP4@ pfet_01v8 0.84 0.15 1 sst% ssb% vdd vdd}
    } else {
        lappend list {XMIN3@ nfet_01v8 0.42 0.15 1 ssb% SNS vss vss}
        lappend list {XMIN4@ nfet_01v8 0.42 0.15 1 sst% ssb% vss vss}
    }
    conveyor $side $list
}

set biasp {
    a {
        {XMBP pfet_01v8_lvt 20 1.25 6 ib ib vdd vdd}
        {XMBPN pfet_01v8_lvt 20 1.25 6 nb ib vdd vdd}
    }
    b {
        {XMBPL pfet_01v8_lvt 5 1.25 6 vbn ib vdd vdd}
        {XMBDP pfet_01v8_lvt 1 1.1 1 vbp vbp vdd vdd}
    }
}
set biasn {
    a {
        {XMBN nfet_01v8_lvt 20 2 1 nb nb vss vss}
        {XMBNU nfet_01v8_lvt 5 2 1 vbp nb vss vss}
    }
    b {
        {XMBDN nfet_01v8_lvt 1 3 1 vbn vbn vss vss}
    }
}

# Z-mirror units, A and B alternating, the second row the first reversed
set zorder {a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a5 b5 a4 b4 a3 b3 a2 b2 a1 b1}
set zpmos {1 {dn pg} 2 {cpp pg} 3 {cpm pg} 4 {cpd q2} 5 {cpi q2}}
set znmos {1 {dp ng} 2 {cnp ng} 3 {cnm ng} 4 {q1 q1} 5 {onm q1}}

# Balance units: checkerboard of A and B, bits 1 to 4 centro-symmetric,
# each bit 0 paired with its conveyor's dummy (d)
set balance {
    {a4 b2 a3 b4 a4 b3 a2 b4}
    {b3 a4 b4 a1 b1 a4 b4 a3}
    {a3 b4 a4 b0 a0 b4 a4 b3}
    {b4 a2 b3 a4 b4 a3 b2 a4}
    {a4 b2 a3 b4 a4 b3 a2 b4}
    {b3 a4 b4 ad bd a4 b4 a3}
    {a3 b4 a4 b1 a1 b4 a4 b3}
    {b4 a2 b3 a4 b4 a3 b2 a4}
}

# Floorplan
#
# PMOS sit in the upper half and NMOS in the lower, CCII A on the left and
# B mirrored on the right, the Z-mirror and balance arrays in the centre.
# The metal4 spine crosses the lower half below the NMOS Z-mirror array,
# clear of every capacitor.

set yup 3.0
set ydn -3.0
set bpitch 3.0

# Z-mirror row nets
proc units {order table side} {
    set row [list [list $side $side]]
    foreach unit $order {
        set conv [string index $unit 0]
        lassign [dict get $table [string index $unit 1]] d g
        lappend row [list ${d}_$conv ${g}_$conv]
    }
    lappend row [list $side $side]
}

proc colwidth {devices} {
    set half 0
    foreach dev $devices {
        lassign $dev name model w l nf d g s b iso
        set h [lindex [mosspan $model $w $l $nf] 2]
        if {$iso ne ""} { set h [expr {$h + 2.8}] }
        set half [expr {max($half, $h)}]
    }
    return $half
}

# Centre channels
set chA ca
set chB cb
set centre {vdd vss vbn vbp}
foreach c {a b} {
    set nets [conveyor $c $centre]
    foreach n {dn cpp cpm cpd cpi pg q2 dp cnp cnm q1 onm ng pl ql va} { lappend nets ${n}_$c }
    for {set k 0} {$k < 5} {incr k} { lappend nets pgt${k}_$c ngt${k}_$c }
    set sign [expr {$c eq "a" ? -1 : 1}]
    set edge($c) [channel c$c [expr {$sign * 42.5}] $sign $nets]
}

# Side columns, A outward from the centre, B mirrored, trunks over them
set ch1 {vdd vss ib nb vbp vbn y X dp% gp% gn% va% ed% et% pl% dn% pg% ng% q2% ql%}
set ch2 {vdd vss vbp vbn ib nb shield1 ZP ZN shield2 opp% opm% onp% onm% sst% ssb% q1% ql% cpp% cpm% cpd% cpi% cnp% cnm%}
# B's balance pins are tracks of their own and A's are its rails, so the pins
# stay clear of the switched gates, which would otherwise see them on B only
set ch3 {vdd vss nb pg% ng% pl% ql% q2% ssb% sst%}
for {set k 0} {$k < 5} {incr k} { lappend ch3 bb$k% bt$k% pgt$k% ngt$k% }
for {set k 0} {$k < 5} {incr k} { lappend ch3 PIN$k }
lappend ch3 SNS

proc sidecolumn {c name nets half inner} {
    set sign [expr {$c eq "a" ? -1 : 1}]
    set pins {}
    for {set k 0} {$k < 5} {incr k} {
        lappend pins PIN$k [expr {$c eq "b" ? "bal$k" : ($k == 4 ? "vdd" : "vss")}]
    }
    set list {}
    foreach net [string map $pins [conveyor $c $nets]] {
        if {[lsearch -exact $list $net] < 0} { lappend list $net }
    }
    set nets $list
    set span [expr {([llength $nets] - 1) * $::pitch / 2.0}]
    set half [expr {max($half, $span + 0.5)}]
    set xc [expr {$inner + $sign * (1.5 + $half)}]
    channel $name$c [expr {$xc + $sign * $span}] [expr {-$sign}] $nets
    list $xc [expr {$xc + $sign * $half}]
}

# Z-mirror arrays. A tap strip also runs between each row's gate contacts
# and its gate tracks, because the tracks alone would put the middle of a
# 25 um finger more than 15 um from the nearest tap.
proc zarray {name model w l rows y step rail gnets dnets tap} {
    set geo [mosgeo $model $w $l 44]
    dict with geo {}
    set ng [llength $gnets]
    set ytap [expr {$y + $step * 0.6}]
    set taps [list $ytap]
    set r 0
    foreach units $rows {
        if {$step > 0} {
            set yrow [expr {$ytap + 1.3 - $bot}]
        } else {
            set yrow [expr {$ytap - 1.7 - $gate - 0.6 * $ng}]
        }
        lassign [zrow $name$r $model $w $l 0 $yrow $units $rail $gnets $dnets] lo hi x1 x2 ymid
        set ylow [expr {$step > 0 ? [lindex $taps end] : $lo - 1.3}]
        rect poly [expr {$x1 + 0.8}] [expr {$lo - 0.8}] [expr {$x2 - 0.8}] [expr {$lo - 0.45}]
        rect poly [expr {$x1 + 0.8}] [expr {$ymid + 0.3}] [expr {$x2 - 0.8}] [expr {$ymid + 0.65}]
        foreach xp [list [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]] {
            polytie $xp [expr {$lo - 0.625}] $ylow
            polytie $xp [expr {$ymid + 0.475}] $ymid
        }
        set ytap [expr {$step > 0 ? $hi + 0.9 : $lo - 1.3}]
        lappend taps $ymid $ytap
        set nu [llength $units]
        for {set k 0} {$k < $nu} {incr k} { lappend risers($ymid) [expr {$x1 + 1.0 + (2 * $k + 1) * $p}] }
        incr r
    }
    foreach yt $taps {
        tapstrip $tap $x1 $x2 $yt [expr {[info exists risers($yt)] ? $risers($yt) : {}}]
        litap [expr {$x1 - 0.5}] $yt
        hook $::chA $rail [expr {$x1 - 0.5}] $yt
        litap [expr {$x2 + 0.5}] $yt
        hook $::chB $rail [expr {$x2 + 0.5}] $yt
    }
    if {$tap eq "nsub"} {
        rect nwell [expr {$x1 - 1.5}] [expr {[lindex $taps 0] - $step * 0.6}] [expr {$x2 + 1.5}] [expr {$ytap + $step * 0.6}]
    }
    return [expr {$ytap + $step * 0.6}]
}

# Balance arrays, eight rows
proc barray {name model w l y step rail gpre dpre tap} {
    set geo [mosgeo $model $w $l 1]
    dict with geo {}
    set ytap [expr {$y + $step * 0.6}]
    set taps [list $ytap]
    # a ring of dummy units around the 8 by 8 array
    set ring [lrepeat 10 ad]
    set rows [list $ring]
    foreach cells $::balance { lappend rows [concat ad $cells ad] }
    lappend rows $ring
    if {$step > 0} { set rows [lreverse $rows] }
    set r 0
    foreach cells $rows {
        set seen {}
        foreach cell $cells {
            if {[lsearch $seen $cell] < 0} { lappend seen $cell }
        }
        set gn {}
        foreach cell $seen {
            set n [expr {[string index $cell 1] eq "d" ? $rail : [string range $cell 0 1]}]
            if {[lsearch $gn $n] < 0} { lappend gn $n }
        }
        set ng [llength $gn]
        if {$step > 0} {
            set yrow [expr {$ytap + 0.9 + 2.0 - $bot}]
        } else {
            set yrow [expr {$ytap - 0.9 - $gate - 0.2 - 0.6 * $ng}]
        }
        lassign [brow $name$r $model $w $l 0 $yrow $cells $rail $gpre $dpre [expr {($r + 1) % 2}]] lo hi x1 x2
        set ytap [expr {$step > 0 ? $hi + 0.9 : $lo - 0.9}]
        lappend taps $ytap
        incr r
    }
    foreach yt $taps {
        tapstrip $tap $x1 $x2 $yt
        litap [expr {$x1 - 0.5}] $yt
        hook $::chA $rail [expr {$x1 - 0.5}] $yt
    }
    if {$tap eq "nsub"} {
        rect nwell [expr {$x1 - 1.5}] [expr {[lindex $taps 0] - $step * 0.6}] [expr {$x2 + 1.5}] [expr {$ytap + $step * 0.6}]
    }
    return [expr {$ytap + $step * 0.6}]
}

# Centre: Z-mirror arrays, balance arrays beyond them
set prow [units $zorder $zpmos vdd]
set nrow [units $zorder $znmos vss]
set pz [zarray XPZ pfet_01v8_lvt 25 1.25 [list $prow [lreverse $prow]] $yup 1 vdd \
    {pg_a q2_a vdd q2_b pg_b} {dn_a cpp_a cpm_a cpd_a cpi_a vdd cpi_b cpd_b cpm_b cpp_b dn_b} nsub]
set top [barray XPB pfet_01v8_lvt 0.5 1.8 $pz 1 vdd pgt dn nsub]
set nz [zarray XNZ nfet_01v8_lvt 21.25 1.5 [list $nrow [lreverse $nrow]] $ydn -1 vss \
    {ng_a q1_a vss q1_b ng_b} {dp_a cnp_a cnm_a q1_a onm_a vss onm_b q1_b cnm_b cnp_b dp_b} psub]
set bottom [barray XNB nfet_01v8_lvt 0.63 1.5 $nz -1 vss ngt dp psub]

# Capacitors over the arrays
set ylo [expr {$yup + 16.0}]
set yhi [expr {$pz - 16.0}]
mimover XCSPA 30 -17 $ylo pl_a pg_a -1 -1
mimover XCSPB 30 17 $ylo pl_b pg_b 1 -1
mimover XCSDA 30 -17 $yhi ql_a q2_a -1 1
mimover XCSDB 30 17 $yhi ql_b q2_b 1 1
set yva [expr {($pz + $top) / 2.0}]
mimover XCCA 22 -12.5 $yva va_a vss -1 -1
mimover XCCB 22 12.5 $yva va_b vss 1 -1
set ymid [expr {($ydn + $nz) / 2.0}]
mimover XCBN 30 -17 $ymid vbn vss -1 -1
mimover XCBP 30 17 $ymid vbp vdd 1 -1
set spinehi [expr {$nz - 4.0}]
set spinelo [expr {$spinehi - 56.0}]

# Side columns
set half1 [colwidth [concat $frontp $frontn]]
set half2 [colwidth [concat $cascp $cascn $steern $steerp [dict get $biasp a] [dict get $biasp b]]]
set half3 [colwidth [concat [drivers a p] $shiftn]]

foreach c {a b} {
    set dir [expr {$c eq "a" ? 1 : -1}]
    lassign [sidecolumn $c 1 $ch1 $half1 $edge($c)] x outer
    set y1 [stack 1$c $dir $x $yup 1 [conveyor $c $frontp]]
    set y2 [stack 1$c $dir $x $ydn -1 [conveyor $c $frontn]]
    guardring [expr {$x - $half1 - 0.8}] $y2 [expr {$x + $half1 + 0.8}] $y1 1$c $dir

    lassign [sidecolumn $c 2 $ch2 $half2 $outer] x outer
    set y [stack 2$c $dir $x $yup 1 [conveyor $c $cascp]]
    stack 2$c $dir $x $y 1 [conveyor $c $steerp]
    set y [stack 2$c $dir $x $ydn -1 [conveyor $c $cascn]]
    set y [stack 2$c $dir $x $y -1 [conveyor $c $steern]]
    set y [stack 2$c $dir $x $y -1 [dict get $biasn $c]]
    stack 2$c $dir $x [expr {$y - 1.0}] -1 [dict get $biasp $c]

    lassign [sidecolumn $c 3 $ch3 $half3 $outer] x outer
    stack 3$c $dir $x $yup 1 [drivers $c p]
    set y [stack 3$c $dir $x $ydn -1 [drivers $c n]]
    stack 3$c $dir $x $y -1 [conveyor $c $shiftn]
}

set spineend [finish [expr {$spinelo + 1.0}]]
puts "spine ends at $spineend"
if {$spineend > $spinehi} { puts "LAYOUT ERROR: spine needs [expr {$spineend - $spinelo}] um" }

# Ports on their trunks
foreach port {vdd vss xa xb y ib bal0 bal1 bal2 bal3 bal4 sa sb zp zn} {
    set key [lindex [lsort [array names hits *,$port]] 0]
    set x $track($key)
    set y [lindex $hits($key) 0]
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $port c metal3
    port make
}

select top cell
writeall force
gds write core.gds
quit -noprompt
