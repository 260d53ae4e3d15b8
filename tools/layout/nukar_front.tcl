# ============================================================================
# nukar_front.tcl  --  layout of the charge amplifier core
# ============================================================================
# Run from build/mag (make layout). Writes ../gds/nukar_front.gds.

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------
# Transistor widths are per finger, so the schematic's w is this width times
# nf. Each value has its twin in the schematic of nukar_csa, nukar_feedback or
# nukar_pz, and the two must change together.

# input device and fold branch
set m1_w       5.0
set m1_l       0.65
set m1_nf      120
set mn_w       2.0
set mn_l       2.0
set mn_nf      19
set rs_l       75
set rs_count   19
set mc_w       2.0
set mc_l       0.5
set mc_nf      6
set mp_w       8.0
set mp_l       4.0
set mp_nf      18

# feedback device, its replica and the pole-zero copies
set mf_w       0.84
set mf_l       8.0
set mpz_count  2

# replica sink mirror
set msa_w      0.42
set msa_l      8.0
set mpa_w      1.0
set mpa_l      4.0
set mnw_w      4.0
set mnw_l      4.0

# MIM units for Cf and Cpz
set cap_w      10.0
set cap_l      10.0
set cpz_count  2

# ----------------------------------------------------------------------------
# Floorplan and wiring pitch (um)
# ----------------------------------------------------------------------------
set gap        3.0
set track      1.0
set margin     1.2

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
               [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] \
                [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] \
                [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] \
               [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::via${level}_draw
}

# Place a kit device with its cell origin (the centre of its bounding box) at x y
proc place {name device x y args} {
    select clear
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    set half_w [expr {([lindex $b 2] - [lindex $b 0]) / 2}]
    set half_h [expr {([lindex $b 3] - [lindex $b 1]) / 2}]
    move to [expr {[u $x] - $half_w}] [expr {[u $y] - $half_h}]
    select clear
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# Gate contacts are drawn on top only. Even diffusion columns (the outer ones)
# are strapped in metal2 through the device's middle, odd columns in metal1
# below the guard ring, and the gate fingers in metal1 along the top. The
# offsets repeat the arithmetic of the kit's Magic generator (mos_draw).

proc fet {name type w l nf x y} {
    global dev
    place $name sky130_fd_pr__$type $x $y w $w l $l nf $nf \
        topc 1 botc 0 viagl 100 viagr 100
    set gtp   [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set pitch [expr {$l + 0.29}]
    set gx    [expr {($nf - 1) * $pitch + $l + 1.43}]
    set gy    [expr {$w + $gtp + 0.985}]
    set yc    [expr {$y - ($gtp + 0.035) / 2.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    dict set dev $name [dict create x $x y $y w $w l $l nf $nf gx $gx gy $gy \
        yc $yc yg [expr {$yc + $w / 2.0 + $gtp}] yo [expr {$y - $gy / 2.0 - 0.6}] \
        columns $columns pitch $pitch]

    # gate fingers
    set half [expr {($nf - 1) * $pitch / 2.0 + $l / 2.0 - 0.02}]
    hwire m1 [dget $name yg] [expr {$x - $half}] [expr {$x + $half}] 0.23

    # odd columns
    set yo [dget $name yo]
    for {set k 1} {$k <= $nf} {incr k 2} {
        vwire m1 [lindex $columns $k] [expr {$yc - $w / 2.0 + 0.115}] $yo 0.23
    }
    set last [expr {$nf % 2 ? $nf : $nf - 1}]
    hwire m1 $yo [lindex $columns 1] [lindex $columns $last] 0.3

    # even columns
    for {set k 0} {$k <= $nf} {incr k 2} {
        via 1 [lindex $columns $k] $yc
    }
}

proc dget {name key} {
    global dev
    return [dict get $dev $name $key]
}

# even strap out to the right; with_body ties the guard ring to it
proc even_strap {name with_body} {
    set x  [dget $name x]
    set gx [dget $name gx]
    set yc [dget $name yc]
    set columns [dget $name columns]
    if {$with_body} {
        via 1 [expr {$x - $gx / 2.0}] $yc
        via 1 [expr {$x + $gx / 2.0}] $yc
        set left [expr {$x - $gx / 2.0}]
    } else {
        set left [lindex $columns 0]
    }
    rect m2 [expr {$left - 0.13}] [expr {$yc - 0.18}] \
            [expr {$x + $gx / 2.0 + 0.85}] [expr {$yc + 0.18}]
    return [expr {$x + $gx / 2.0 + 0.7}]
}

# Pins return the point where a metal2 drop starts. The gate via sits 0.1 um
# above the finger strap, so that on a narrow device its metal2 clears the
# even strap below.
proc gate_via {name} {
    set yv [expr {[dget $name yg] + 0.1}]
    via 1 [dget $name x] $yv
    return [list [dget $name x] $yv]
}
proc odd_via {name} {
    set nf [dget $name nf]
    set k  [expr {$nf / 2}]
    if {$k % 2 == 0} { incr k }
    set xo [lindex [dget $name columns] $k]
    via 1 $xo [dget $name yo]
    return [list $xo [dget $name yo]]
}
proc body_via {name} {
    set xb [expr {[dget $name x] - [dget $name gx] / 2.0}]
    set yb [expr {[dget $name y] - [dget $name gy] / 2.0 + 0.35}]
    via 1 $xb $yb
    return [list $xb $yb]
}

# ties every terminal of a dummy to its guard ring
proc dummy_ties {name} {
    set x  [dget $name x]
    set gx [dget $name gx]
    set gy [dget $name gy]
    set yo [dget $name yo]
    hwire m1 [dget $name yg] [expr {$x - $gx / 2.0}] [expr {$x + $gx / 2.0}] 0.23
    hwire m1 $yo [expr {$x - $gx / 2.0}] [expr {$x + $gx / 2.0}] 0.3
    foreach side {-1 1} {
        vwire m1 [expr {$x + $side * $gx / 2.0}] $yo [expr {[dget $name y] - $gy / 2.0}] 0.23
    }
}

# ----------------------------------------------------------------------------
# Channels: horizontal metal3 tracks, metal2 drops, metal4 risers
# ----------------------------------------------------------------------------
set tracks [dict create]
set reach  [dict create]
set risers {}

proc channel {name base nets} {
    global tracks track
    set y $base
    foreach net $nets {
        dict set tracks $name $net $y
        set y [expr {$y + $track}]
    }
    return [expr {$y - $track}]
}

proc extend {chan net x} {
    global reach
    if {[dict exists $reach $chan $net]} {
        set span [dict get $reach $chan $net]
        dict set reach $chan $net [list [expr {min([lindex $span 0], $x)}] \
                                        [expr {max([lindex $span 1], $x)}]]
    } else {
        dict set reach $chan $net [list $x $x]
    }
}

proc track_y {chan net} {
    global tracks
    return [dict get $tracks $chan $net]
}

# metal2 from a pin to its net's track
proc drop {chan net pin} {
    lassign $pin x y
    set yt [track_y $chan $net]
    vwire m2 $x $y $yt 0.3
    via 2 $x $yt
    extend $chan $net $x
}

# metal4 through the channels of one net, moved right until clear of others
proc riser {net x chans} {
    global risers
    set ys {}
    foreach chan $chans { lappend ys [track_y $chan $net] }
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach other $risers {
            lassign $other ox olow ohigh
            if {abs($ox - $x) < 1.0 && $low < $ohigh + 1.0 && $high > $olow - 1.0} {
                set x [expr {$ox + 1.0}]
                set clear 0
            }
        }
    }
    lappend risers [list $x $low $high]
    vwire m4 $x $low $high 0.4
    foreach chan $chans {
        via 3 $x [track_y $chan $net]
        extend $chan $net $x
    }
    return $x
}

proc paint_tracks {} {
    global reach
    dict for {chan nets} $reach {
        dict for {net span} $nets {
            hwire m3 [track_y $chan $net] [expr {[lindex $span 0] - 0.2}] \
                [expr {[lindex $span 1] + 0.2}] 0.4
        }
    }
}

proc port_label {chan net index} {
    global reach
    set span [dict get $reach $chan $net]
    set x [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    set y [track_y $chan $net]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c m3
    port make $index
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
load nukar_front -force
snap internal
tech unlock *

# rows start right of the sink resistors
set row_x [expr {($rs_count - 1) * 0.83 + 1.9 + 3.4}]

# row heights from the tallest device of each row
proc fet_gy {type w} {
    set gtp [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    return [expr {$w + $gtp + 0.985}]
}
set r1_gy [tcl::mathfunc::max [fet_gy nfet $mn_w] [fet_gy nfet $mc_w] \
              [fet_gy nfet $msa_w] [fet_gy nfet $mnw_w]]
set r2_gy [tcl::mathfunc::max [fet_gy pfet $m1_w] [fet_gy pfet $mp_w] \
              [fet_gy pfet $mpa_w]]
set r3_gy [fet_gy pfet $mf_w]

# channel 0 below the nfet row, its first track level with the sink resistors' heads
set rs_head [expr {$rs_l / 2.0 + 1.0}]
set rs_y    [expr {$rs_l / 2.0 + 2.86}]
set ch0_top [channel ch0 [expr {$rs_y - $rs_head}] {sn vss vg nw pmir out fold}]
set r1_y    [expr {$ch0_top + $margin + 0.9 + $r1_gy / 2.0}]
set ch1_top [channel ch1 [expr {$r1_y + $r1_gy / 2.0 + $margin + 0.4}] \
                 {vbs vbnc vbn nw fold out pmir}]
set r2_y    [expr {$ch1_top + $margin + 1.2 + $r2_gy / 2.0}]
set ch2_top [channel ch2 [expr {$r2_y + $r2_gy / 2.0 + $margin + 0.6}] \
                 {vbp pmir in vdd vg fbout}]
set r3_y    [expr {$ch2_top + $margin + 1.2 + $r3_gy / 2.0}]
set ch3_top [channel ch3 [expr {$r3_y + $r3_gy / 2.0 + $margin + 0.6}] \
                 {vg vref in sum fbout vdd}]
set r4_y    [expr {$ch3_top + $margin + 1.5 + $cap_l / 2.0 + 0.2}]

# ----------------------------------------------------------------------------
# Fold sink degeneration: parallel bars, sn at the bottom heads
# ----------------------------------------------------------------------------
set rs_x [expr {($rs_count - 1) * 0.415 + 0.95}]
place xrs sky130_fd_pr__res_high_po_0p35 $rs_x $rs_y l $rs_l nx $rs_count \
    viagt 100
set rs_first [expr {$rs_x - ($rs_count - 1) * 0.415}]
set rs_last  [expr {$rs_x + ($rs_count - 1) * 0.415}]
set rs_ring  [expr {$rs_y + $rs_l / 2.0 + 2.645}]
hwire m1 [expr {$rs_y - $rs_head}] $rs_first $rs_last 0.5
rect m1 [expr {$rs_first - 0.125}] [expr {$rs_y + $rs_head}] \
        [expr {$rs_last + 0.125}] $rs_ring
via 1 $rs_last [expr {$rs_y - $rs_head}]
via 2 $rs_last [expr {$rs_y - $rs_head}]
extend ch0 sn $rs_last

# vss from the top heads down the block's right side
set rs_edge [expr {$rs_last + 1.6}]
via 1 $rs_last [expr {$rs_y + $rs_head}]
hwire m2 [expr {$rs_y + $rs_head}] $rs_last $rs_edge 0.36
drop ch0 vss [list $rs_edge [expr {$rs_y + $rs_head}]]

# ----------------------------------------------------------------------------
# Row 1: fold sink, NMOS cascode, replica sink mirror
# ----------------------------------------------------------------------------
set x $row_x
foreach {name type w l nf} [list \
        xmn  nfet_01v8     $mn_w  $mn_l  $mn_nf \
        xmc  nfet_01v8_lvt $mc_w  $mc_l  $mc_nf \
        xmsa nfet_01v8     $msa_w $msa_l 1 \
        xmnw nfet_01v8     $mnw_w $mnw_l 1 \
        xms  nfet_01v8     $mnw_w $mnw_l 1] {
    set gx [expr {($nf - 1) * ($l + 0.29) + $l + 1.43}]
    fet $name $type $w $l $nf [expr {$x + $gx / 2.0}] $r1_y
    set x [expr {$x + $gx + $gap}]
}

drop ch1 vbs  [gate_via xmn]
drop ch0 fold [odd_via xmn]
drop ch0 vss  [body_via xmn]
drop ch0 sn   [list [even_strap xmn 0] [dget xmn yc]]

drop ch1 vbnc [gate_via xmc]
drop ch0 out  [odd_via xmc]
drop ch0 vss  [body_via xmc]
drop ch0 fold [list [even_strap xmc 0] [dget xmc yc]]

drop ch1 vbn  [gate_via xmsa]
drop ch0 pmir [odd_via xmsa]
drop ch0 vss  [list [even_strap xmsa 1] [dget xmsa yc]]

drop ch1 nw   [gate_via xmnw]
drop ch0 nw   [odd_via xmnw]
drop ch0 vss  [list [even_strap xmnw 1] [dget xmnw yc]]

drop ch1 nw   [gate_via xms]
drop ch0 vg   [odd_via xms]
drop ch0 vss  [list [even_strap xms 1] [dget xms yc]]

# ----------------------------------------------------------------------------
# Row 2: input device, PMOS load, replica sink mirror
# ----------------------------------------------------------------------------
set x $row_x
foreach {name w l nf} [list \
        xm1  $m1_w  $m1_l  $m1_nf \
        xmp  $mp_w  $mp_l  $mp_nf \
        xmpa $mpa_w $mpa_l 1 \
        xmpb $mpa_w $mpa_l 1] {
    set gx [expr {($nf - 1) * ($l + 0.29) + $l + 1.43}]
    fet $name pfet_01v8_lvt $w $l $nf [expr {$x + $gx / 2.0}] $r2_y
    set x [expr {$x + $gx + $gap}]
}

drop ch2 in   [gate_via xm1]
drop ch1 fold [odd_via xm1]
drop ch2 vdd  [list [even_strap xm1 1] [dget xm1 yc]]

drop ch2 vbp  [gate_via xmp]
drop ch1 out  [odd_via xmp]
drop ch2 vdd  [list [even_strap xmp 1] [dget xmp yc]]

drop ch2 pmir [gate_via xmpa]
drop ch1 pmir [odd_via xmpa]
drop ch2 vdd  [list [even_strap xmpa 1] [dget xmpa yc]]

drop ch2 pmir [gate_via xmpb]
drop ch1 nw   [odd_via xmpb]
drop ch2 vdd  [list [even_strap xmpb 1] [dget xmpb yc]]

# ----------------------------------------------------------------------------
# Row 3: Mf, its replica and the Mpz copies, common centroid with dummies
# ----------------------------------------------------------------------------
# Order: dummy, Mpz copies split around Mf and the replica, dummy. Each sits
# in its own well, tied to its source.
set half [expr {$mpz_count / 2}]
set order [list xdl]
for {set i 1} {$i <= $half} {incr i} { lappend order xmp$i }
lappend order xmf xmr
for {set i [expr {$half + 1}]} {$i <= $mpz_count} {incr i} { lappend order xmp$i }
lappend order xdr

set x $row_x
set mf_gx [expr {$mf_l + 1.43}]
foreach name $order {
    fet $name pfet_01v8_lvt $mf_w $mf_l 1 [expr {$x + $mf_gx / 2.0}] $r3_y
    set x [expr {$x + $mf_gx + $gap}]
}

foreach name {xdl xdr} {
    dummy_ties $name
    drop ch2 vdd [list [even_strap $name 1] [dget $name yc]]
}
foreach name $order {
    if {$name in {xdl xdr}} continue
    drop ch3 vg [gate_via $name]
    switch -glob $name {
        xmf     { set source in;   set drain fbout }
        xmr     { set source vref; set drain vg }
        default { set source sum;  set drain fbout }
    }
    drop ch2 $drain [odd_via $name]
    drop ch3 $source [list [even_strap $name 1] [dget $name yc]]
}

# ----------------------------------------------------------------------------
# Row 4: Cf and the Cpz units, common centroid with dummies
# ----------------------------------------------------------------------------
set cap_pitch [expr {$cap_w + 1.86 + 1.6}]
set half [expr {$cpz_count / 2}]
set units [list cdl]
for {set i 1} {$i <= $half} {incr i} { lappend units xcp$i }
lappend units xcf
for {set i [expr {$half + 1}]} {$i <= $cpz_count} {incr i} { lappend units xcp$i }
lappend units cdr

set x [expr {$row_x + $cap_w / 2.0 + 0.93}]
foreach name $units {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $r4_y w $cap_w l $cap_l

    # The generator puts the top plate 0.73 um left of the unit's centre and
    # the bottom plate's metal4 strip along its right edge.
    set top_x    [expr {$x - 0.73 - 1.0}]
    set bottom_x [expr {$x + $cap_w / 2.0 + 0.67}]
    set plate    [expr {$r4_y - $cap_l / 2.0 + 0.2}]
    set strip    [expr {$r4_y - $cap_l / 2.0 - 0.1}]
    switch -glob $name {
        xcf     { set top in }
        xcp*    { set top sum }
        default { set top "" }
    }
    if {$top eq ""} {
        # dummy, both plates on vdd
        foreach {stub_x stub_y width} [list $top_x $plate 1.0 $bottom_x $strip 0.48] {
            vwire m4 $stub_x $stub_y [track_y ch3 vdd] $width
            via 3 $stub_x [track_y ch3 vdd]
            extend ch3 vdd $stub_x
        }
        set vdd_x $bottom_x
    } elseif {$name eq "xcf"} {
        # these stubs continue down as the in and fbout risers
        vwire m4 $top_x $plate [track_y ch3 in] 1.0
        set in_x $top_x
        vwire m4 $bottom_x $strip [track_y ch3 fbout] 0.48
        set fbout_x $bottom_x
    } else {
        vwire m4 $top_x $plate [track_y ch3 sum] 1.0
        via 3 $top_x [track_y ch3 sum]
        extend ch3 sum $top_x
        vwire m4 $bottom_x $strip [track_y ch3 fbout] 0.48
        via 3 $bottom_x [track_y ch3 fbout]
        extend ch3 fbout $bottom_x
    }
    set x [expr {$x + $cap_pitch}]
}

# ----------------------------------------------------------------------------
# Risers between channels
# ----------------------------------------------------------------------------
riser in    $in_x    {ch2 ch3}
riser fbout $fbout_x {ch2 ch3}
riser vdd   $vdd_x   {ch2 ch3}
riser fold  [expr {[dget xmn x] + 1.5}]  {ch0 ch1}
riser out   [expr {[dget xmc x] + 1.5}]  {ch0 ch1}
riser pmir  [expr {[dget xmsa x] + 1.5}] {ch0 ch1 ch2}
riser nw    [expr {[dget xmnw x] + 1.5}] {ch0 ch1}
riser vg    [expr {[dget xms x] + 1.5}]  {ch0 ch2 ch3}

paint_tracks

# ----------------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------------
set index 1
foreach {chan net} {ch3 in  ch1 out  ch2 fbout  ch3 sum  ch3 vref  ch2 vdd \
                    ch0 vss  ch1 vbn  ch1 vbs  ch1 vbnc  ch2 vbp} {
    port_label $chan $net $index
    incr index
}

select top cell
puts "nukar_front bbox [box values]"
file mkdir ../gds
gds write ../gds/nukar_front.gds
quit -noprompt
