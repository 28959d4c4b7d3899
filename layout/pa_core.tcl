# sizes: finger widths, and the fingers of one segment on one side
set cs_finger 2.0
set cas_finger 5.0
array set cs_fingers {A 32 B 128}
array set cas_fingers {A 174 B 174}
set dummy_fingers 2

# replicas: finger width and count
array set replica {A {2.0 2} B {2.0 6}}

# bias devices: name, generator, w, l, ng, drain gate source (i: segment)
set bias_devices {
    MSi   sg13_lv_nmos   8    4    4   {NSi IREF VSS}
    MCSi  sg13_lv_nmos  32    1   16   {NEi IREF NSi}
    MEi   sg13_lv_nmos   4    0.13 1   {PGi ONi NEi}
    MVSi  sg13_lv_nmos   8    4    4   {NVSi IREF VSS}
    MVCi  sg13_lv_nmos  32    1   16   {NVi IREF NVSi}
    MDAi  sg13_lv_nmos   2    0.13 1   {VGAi OFFi VSS}
    MDBi  sg13_lv_nmos   2    0.13 1   {VGBi OFFi VSS}
    MR    sg13_lv_nmos   2    4    1   {NR IREF VSS}
    MCR   sg13_lv_nmos   8    1    4   {IREF IREF NR}
    MCAi  sg13_hv_nmos  55    0.45 11  {VGAi VMIRi XAi}
    MVEi  sg13_hv_nmos  10    0.45 2   {PVi ONi NVi}
    MDi   sg13_hv_nmos   2    0.45 1   {VMIRi VMIRi Yi}
    MDCi  sg13_hv_nmos   2    0.45 1   {VCASi OFFi VSS}
    MPVRi sg13_hv_pmos  40    0.5  4   {PVi PVi VDD}
    MPVi  sg13_hv_pmos  80    0.5  8   {VMIRi PVi VDD}
    MPRi  sg13_lv_pmos  40    2    4   {PGi PGi VDDB}
    MPAi  sg13_lv_pmos 220    2   22   {VGAi PGi VDDB}
    MPBi  sg13_lv_pmos  10    2    2   {VGBi PGi VDDB}
    MPUi  sg13_lv_pmos   2    0.13 1   {PGi ONi VDDB}
}

# wider devices in parts, for body ties within the latch-up distance
set max_part_width 30.0

# rppd: w and l
set bias_res {1.0 62.0}
set damp_res {4.0 4.3}
set feed_res {0.5 19.0}
set gate_res {18.5 0.8}
set drain_res {20.0 1.6}

# capacitor units: side and count
set feed_cap 22.25
set feed_cap_units 4
set bias_cap 26.0
set bias_cap_units 4
set vgb_cap_units 1
set damp_cap 27.33
set damp_cap_units 9
set drain_cap 18.2
set drain_cap_units 4
array set seg_cap {A 9.1 B 18.25}
array set neutral_cap {A 4.15 B 4.15}
array set neutral_units {A 1 B 4}

# one half's column order, mirrored into a palindrome; fingers shared out
set half_order {B0 A1 B1 A0 B1 A1 B0 A0}

set out [pwd]
set pitch_extra 0.38
set gap 2.0
set track_pitch 1.2
set cap_space 3.0


drc off
snap internal
load pa_core -silent
box 0um 0um 0um 0um

# drawing helpers

set flip 0
set axis 0.0
set vflip 0
set vaxis 0.0
set shapes {}
set sheets {}

proc snap {v} {expr {round($v * 200.0) / 200.0}}

# fingers of part k when total fingers go into parts, the spare ones in the middle
proc share {total parts k} {
    set base [expr {$total / $parts}]
    set spare [expr {$total % $parts}]
    set first [expr {($parts - $spare) / 2}]
    return [expr {$base + ($k >= $first && $k < $first + $spare ? 1 : 0)}]
}

proc mx {x} {
    global flip axis
    if {$flip} {return [expr {2.0 * $axis - $x}]}
    return $x
}

proc my {y} {
    global vflip vaxis
    if {$vflip} {return [expr {2.0 * $vaxis - $y}]}
    return $y
}

proc rect {layer x1 y1 x2 y2 {net ""}} {
    global shapes
    set a [snap [mx $x1]]
    set b [snap [mx $x2]]
    if {$a > $b} {lassign [list $a $b] b a}
    set y1 [snap [my $y1]]
    set y2 [snap [my $y2]]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box ${a}um ${y1}um ${b}um ${y2}um
    paint $layer
    if {$net ne ""} {lappend shapes [list $layer $a $y1 $b $y2 $net]}
}

proc via {type x y {size 0.26}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# landing squares from m(first) to m(last), with the vias between
proc stack {x y first last {net ""}} {
    for {set k $first} {$k <= $last} {incr k} {
        rect m$k [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $net
        if {$k < $last} {via via$k $x $y}
    }
}

# m3 track at y across the reach of the net's m2 and m4 risers; its left end
proc span {net y h list} {
    set x1 1e9
    set x2 -1e9
    foreach shape $list {
        lassign $shape layer a b c d n
        if {$n eq $net && $layer in {m2 m4} && $b <= $y && $d >= $y} {
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $c)}]
        }
    }
    if {$x1 > $x2} {error "track $net has no riser"}
    rect m3 [expr {$x1 - 0.1}] [expr {$y - $h}] [expr {$x2 + 0.1}] [expr {$y + $h}] $net
    return [expr {$x1 - 0.1}]
}

# a pin or probe label on a box from (x, y - h/2)
proc tag {name layer x y {w 0.4} {h 0.4}} {
    box [snap $x]um [snap [expr {$y - $h / 2.0}]]um [snap [expr {$x + $w}]]um [snap [expr {$y + $h / 2.0}]]um
    label $name c $layer
}

# riser from y1 to the net's track, m2 (via2) or m4 (via3)
proc riser {net x y1 {layer m2}} {
    set y2 [track_y $net $y1]
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] $net
    if {$layer eq "m2"} {via via2 $x $y2} else {via via3 $x $y2}
}

# upper channel track from above the lower channel; local tracks first
proc track_y {net {from 0}} {
    global tracks feed_bottom local_tracks
    if {[info exists local_tracks($net)]} {return $local_tracks($net)}
    if {[info exists tracks($net/up)] && ($from > $feed_bottom || ![info exists tracks($net)])} {
        return $tracks($net/up)
    }
    return $tracks($net)
}

# a generated device with its top left corner at (x, ytop), mirrored in the n half
proc place {gen name x ytop args} {
    global flip
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    if {$flip} {set x [expr {[mx $x] - $w}]}
    set y [expr {$::vflip ? [my $ytop] : $ytop - $h}]
    move to [snap $x]um [snap $y]um
    if {$flip} {sideways}
    if {$::vflip} {upsidedown}
    select clear
    return [list $w $h]
}

# mos with gate contacts on both sides; stripes alternate drain, source
proc mos {name gen wf l nf x ytop {gate top}} {
    lassign [place $gen $name $x $ytop w $wf l $l nf $nf guard 0 topc 1 botc 1 viagate 0] w h
    set cx [expr {$x + $w / 2.0}]
    set cy [expr {$ytop - $h / 2.0}]
    set pitch [expr {$l + $::pitch_extra}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    set sign [expr {$gate eq "top" ? 1 : -1}]
    set gy [expr {$cy + $sign * ($wf / 2.0 + 0.22)}]
    set gy2 [expr {$cy - $sign * ($wf / 2.0 + 0.22)}]
    return [dict create x $x w $w h $h cx $cx cy $cy stripes $stripes gy $gy gy2 $gy2 wf $wf]
}

# gate strap in m1 over every finger's contact, out to x
proc gate_strap {d x net} {
    set s [dict get $d stripes]
    set gy [dict get $d gy]
    set x1 [expr {min([lindex $s 0], $x) - 0.2}]
    set x2 [expr {max([lindex $s end], $x) + 0.2}]

    # narrow fingers bring the diffusion contacts within 0.2 um of the strap, so it
    # keeps the 0.16 um height of the generator's own poly contact
    set h [expr {[dict get $d wf] < 1.3 ? 0.08 : 0.105}]
    rect m1 $x1 [expr {$gy - $h}] $x2 [expr {$gy + $h}] $net
    set gy2 [dict get $d gy2]
    rect m1 [expr {[lindex $s 0] - 0.2}] [expr {$gy2 - $h}] [expr {[lindex $s end] + 0.2}] [expr {$gy2 + $h}] $net
    rect m1 [expr {$x - 0.2}] [expr {$gy - 0.2}] [expr {$x + 0.2}] [expr {$gy + 0.2}] $net
    via via1 $x $gy
}

# stripes of one kind (0 drain, 1 source) extended in m2 to y with a via2 there
proc stripes_to {d kind y net {vy ""}} {
    if {$vy eq ""} {set vy $y}
    set cy [dict get $d cy]
    set i 0
    foreach sx [dict get $d stripes] {
        if {$i % 2 == $kind} {
            set far [expr {$y > $cy ? max($y, $vy + 0.15) : min($y, $vy - 0.15)}]
            rect m2 [expr {$sx - 0.1}] [expr {min($cy, $far)}] [expr {$sx + 0.1}] [expr {max($cy, $far)}] $net
            via via2 $sx $vy 0.2
        }
        incr i
    }
}

# m3 strap across the stripes of one kind at y, out to x
proc strap {d kind y x net} {
    set s [dict get $d stripes]
    set x1 [expr {min([lindex $s 0], $x) - 0.2}]
    set x2 [expr {max([lindex $s end], $x) + 0.2}]
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] $net
    set i 0
    foreach sx $s {
        if {$i % 2 == $kind} {via via2 $sx $y 0.2}
        incr i
    }
    via via2 $x $y
}

# bias row

proc bias_mos {name gen w l ng nets} {
    global row_x row_top gap
    lassign $nets dn gn sn bn
    if {$bn eq ""} {set bn $sn}
    set wf [expr {double($w) / $ng}]
    set d [mos $name $gen $wf $l $ng $row_x $row_top]
    set xr [expr {$row_x + [dict get $d w] + 0.8}]
    set xg [expr {$xr + 0.2}]
    set xd [expr {$xr + 1.2}]
    set xs [expr {$xr + 2.2}]
    set cy [dict get $d cy]
    set off [expr {max(0.45, $wf / 4.0)}]

    # fingers too narrow for two straps across them get theirs above and below
    # the device, on their metal2 stripes drawn out
    if {$wf < 1.3} {
        set off [expr {$wf / 2.0 + 0.9}]
        stripes_to $d 0 [expr {$cy + $off}] $dn
        stripes_to $d 1 [expr {$cy - $off}] $sn
    }

    # the generator's metal1 on a 0.3 um stripe is under the minimum area
    if {$wf < 0.45} {
        foreach sx [dict get $d stripes] {
            rect m1 [expr {$sx - 0.25}] [expr {$cy - $wf / 2.0 + 0.045}] [expr {$sx + 0.25}] [expr {$cy + $wf / 2.0 - 0.045}]
        }
    }
    gate_strap $d $xg $gn
    riser $gn $xg [dict get $d gy]
    strap $d 0 [expr {$cy + $off}] $xd $dn
    riser $dn $xd [expr {$cy + $off}]
    strap $d 1 [expr {$cy - $off}] $xs $sn
    set ty [expr {$cy - $off - 1.6}]
    riser $sn $xs $ty

    # body tie under the source riser, or under a riser of its own where the
    # body is not the source; a pmos, and a row's first nmos, one on the left
    # too, on the source strap
    set hv [string match *hv* $gen]
    set pmos [string match *pmos $gen]
    set tie [expr {$pmos ? ($hv ? "hvnsc" : "nsc") : ($hv ? "hvpsc" : "psc")}]
    if {$pmos || ($::row_first && $sn eq "VSS")} {
        set xl [expr {$row_x - 1.0}]
        set ys [expr {$cy - $off}]
        via $tie $xl $ys 0.7
        via via1 $xl $ys
        rect m2 [expr {$xl - 0.25}] [expr {$ys - 0.25}] [expr {$xl + 0.25}] [expr {$ys + 0.25}] $sn
        via via2 $xl $ys
        rect m3 [expr {$xl - 0.25}] [expr {$ys - 0.2}] [lindex [dict get $d stripes] 0] [expr {$ys + 0.2}] $sn
    }
    set ::row_first 0
    if {$pmos} {
        rect nwell [expr {$xl - 1.0}] [expr {$ty - 1.0}] [expr {$xs + 1.0}] $row_top
    } elseif {$sn ne "VSS"} {
        set xs [expr {$xs + 1.0}]
        riser VSS $xs $ty
        set bn VSS
    }
    via $tie $xs $ty 0.7
    via via1 $xs $ty
    rect m1 [expr {$xs - 0.25}] [expr {$ty - 0.25}] [expr {$xs + 0.25}] [expr {$ty + 0.25}] $bn
    set row_x [expr {$xs + 0.4 + $gap + ($hv ? 2.0 : 0.0)}]
    set ::row_bottom [expr {min($::row_bottom, $cy - [dict get $d h] / 2.0, $ty - 1.0)}]
}

proc bias_res {name size nets} {
    global row_x row_top gap
    lassign $nets an bn
    lassign [res_at $name $size $row_x $row_top] cx ya yb right
    set xb [expr {$right + 0.8}]
    riser $an $cx $ya
    rect m2 [expr {$cx - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}] $bn
    riser $bn $xb $yb
    set row_x [expr {$xb + 0.4 + $gap}]
    set ::row_bottom [expr {min($::row_bottom, $yb - 0.15)}]
}

# a device list drawn left to right from (x, ytop), each terminal risen to
# its track; a fourth net is the body, the prefix keeps repeated rows apart
proc device_row {devices x ytop {indices {0 1}} {prefix ""}} {
    global row_x row_top row_bottom max_part_width pitch_extra
    set row_x $x
    set row_top $ytop
    set row_bottom $ytop
    set ::row_first 1
    set last ""
    set last_well ""
    foreach {base gen width length count terminals} $devices {
        if {$last ne "" && $gen ne $last} {set row_x [expr {$row_x + 4.0}]}
        set last $gen
        foreach i [expr {[string index $base end] eq "i" ? $indices : {""}}] {
            set device $prefix[regsub {i$} $base $i]
            set device_nets [lmap net $terminals {regsub {i$} $net $i}]
            if {$gen eq "rppd"} {
                bias_res $device [list $width $length] $device_nets
                continue
            }

            # n-wells of different nets need 1.8 um between them, 1.0 um more than the row gives
            if {[string match *pmos $gen]} {
                set well [lindex $device_nets end]
                if {$last_well ne "" && $well ne $last_well} {set row_x [expr {$row_x + 1.0}]}
                set last_well $well
            }
            set parts [expr {int(ceil($count * ($length + $pitch_extra) / $max_part_width))}]
            for {set k 0} {$k < $parts} {incr k} {
                set fingers [share $count $parts $k]
                set part [expr {$parts > 1 ? "_$k" : ""}]
                bias_mos $device$part $gen [expr {double($width) * $fingers / $count}] $length $fingers $device_nets
            }
        }
    }
    return [list $row_x $row_bottom]
}

# rppd with its top left corner at (x, ytop): centre, both pads' y and right edge
proc res_at {name size x ytop} {
    lassign $size w l
    lassign [place rppd $name $x $ytop w $w l $l bar 0 guard 0] bw bh
    return [list [expr {$x + $bw / 2.0}] [expr {$ytop - 0.15}] [expr {$ytop - $bh + 0.15}] [expr {$x + $bw}]]
}

# cap units in rows below the devices; each unit reaches its tracks by m4
set cap_units {}
proc cap {name side units top bottom} {
    global cap_units
    for {set i 0} {$i < $units} {incr i} {
        lappend cap_units [list ${name}_$i $side $top $bottom]
    }
}

# one unit with its top left corner at (x, ytop); off shifts both risers
proc cap_unit {name side x ytop top bottom {off 0.0}} {
    set size [expr {$side + 1.2}]
    place cap_cmim $name $x $ytop w $side l $side
    set cy [expr {$ytop - $size / 2.0}]

    # top plate: topmetal1 tab to a topvia1 clear of the mim
    set tx [expr {$x + 4.3 + $off}]
    rect m6 [expr {$tx - 1.0}] $cy [expr {$tx + 1.0}] [expr {$ytop + 4.6}]
    via via5 $tx [expr {$ytop + 3.8}] 0.9
    rect m5 [expr {$tx - 0.7}] [expr {$ytop + 3.1}] [expr {$tx + 0.7}] [expr {$ytop + 4.5}]
    via via4 $tx [expr {$ytop + 3.8}]
    riser $top $tx [expr {$ytop + 3.8}] m4

    # bottom plate: metal5 tab
    set bx [expr {$x + 0.8 + $off}]
    rect m5 [expr {$bx - 0.5}] [expr {$ytop - 0.5}] [expr {$bx + 0.5}] [expr {$ytop + 2.0}]
    via via4 $bx [expr {$ytop + 1.5}]
    riser $bottom $bx [expr {$ytop + 1.5}] m4
    return $size
}

# one pitch for all units, and 1.4 um between rows' m4 risers
proc draw_caps {x0 ytop} {
    global cap_units cap_row_width
    set pitch [expr {[lindex [lsort -real -decreasing -index 1 $cap_units] 0 1] + 4.2}]
    set x $x0
    set row 0
    set row_h 0
    foreach unit [lsort -real -increasing -index 1 $cap_units] {
        lassign $unit name side top bottom
        set size [expr {$side + 1.2}]
        if {$x < $::axis + 16.0 && $x + $pitch > $::axis - 16.0} {set x [expr {$::axis + 16.0}]}
        if {$x + $pitch > $x0 + $cap_row_width} {
            set x $x0
            set ytop [expr {$ytop - $row_h - 7.0}]
            set row_h 0
            incr row
        }
        set row_h [expr {max($row_h, $size)}]
        cap_unit $name $side $x $ytop $top $bottom [expr {$row * 1.4}]
        set x [expr {$x + $pitch}]
    }
    return [expr {$ytop - $row_h}]
}

# one row of units in list order, packed leftwards from x1 (mirrored in the n half)
proc cap_row {x1 ytop} {
    global cap_units
    set x $x1
    foreach unit $cap_units {
        lassign $unit name side top bottom
        set x [expr {$x - $side - 1.2}]
        cap_unit $name $side $x $ytop $top $bottom
        set x [expr {$x - $::cap_space}]
    }
}

# channel tracks: the upper one under the core, the lower one over the bias
# row, joined by links at the left end, with the gate feeds between them
set gates {GA0P GA1P GB0P GB1P GA0N GA1N GB0N GB1N}
set shared {VSS XA0 XA1 VGA0 VGA1 VGB0 VGB1}

# empty tracks (-) keep the gate tracks off vss and the p gates off the n
# gates, which the neutralising capacitors bring side by side
set upper [concat VSS - [lrange $gates 0 3] - [lrange $gates 4 7] DPA0 DPA1 DPB0 DPB1 DNA0 DNA1 DNB0 DNB1 [lrange $shared 1 end]]
set lower [concat $shared {
    VCAS0 VCAS1 IREF ON0 ON1 OFF0 OFF1 VDD VDDB VMIR0 VMIR1
    NR NS0 NS1 NE0 NE1 PG0 PG1 NVS0 NVS1 NV0 NV1 PV0 PV1 Y0 Y1 DAMP0 DAMP1
}]
set i 0
foreach net $upper {
    set tracks($net/up) [expr {$i == 0 ? 0.0 : -0.35 - $i * $track_pitch}]
    incr i
}
set feed_top [expr {-0.35 - $i * $track_pitch - 3.0}]
set feed_bottom [expr {$feed_top - [lindex $feed_res 1] - 3.0 - $feed_cap_units * ($feed_cap + 2.4) - 6.0}]
set i 0
foreach net $lower {
    set tracks($net) [expr {$feed_bottom - 3.0 - $i * $track_pitch}]
    incr i
}
set nets [concat [lmap net [lsearch -all -inline -not $upper -] {string cat $net /up}] $lower]
set channel_bottom [expr {$tracks([lindex $lower end]) - 0.5}]
set k 0
foreach net $shared {
    set lx [expr {-1.5 - $k * 1.0}]
    rect m2 [expr {$lx - 0.2}] [expr {$tracks($net) - 0.2}] [expr {$lx + 0.2}] [expr {$tracks($net/up) + 0.2}] $net
    via via2 $lx $tracks($net)
    via via2 $lx $tracks($net/up)
    incr k
}

# core rows
set cs_cy [expr {2.5 + $cs_finger / 2.0 + 0.22}]
set cs_top [expr {$cs_cy + $cs_finger / 2.0 + 0.37}]
foreach k {0 1 2 3} {set dp_y($k) [expr {$cs_top + 1.3 + $k * 2.4}]}
set cas_top [expr {$dp_y(3) + 1.8 + $cas_finger + 0.74}]
set vcas_y(0) [expr {$cas_top + 1.0}]
set vcas_y(1) [expr {$cas_top + 2.2}]
set drain_y [expr {$vcas_y(1) + 2.8}]
set bus_top [expr {$drain_y + 16.0}]

# column order of one half: dummy, palindrome with the replicas at its centre, dummy
set columns [concat dummy $half_order replica [lreverse $half_order] dummy]
foreach col $columns {
    if {[string match {[AB][01]} $col]} {incr uses($col)}
}
set n 0
foreach col $columns {
    if {[string match {[AB][01]} $col]} {
        set class [string index $col 0]
        set k [expr {[incr seen($col)] - 1}]
        set column_fingers($n) [list [share $cs_fingers($class) $uses($col) $k] [share $cas_fingers($class) $uses($col) $k]]
    }
    incr n
}

# segment nets; the n half swaps segments, its replicas among its own fingers
proc seg_nets {side seg} {
    set class [string index $seg 0]
    set index [string index $seg 1]
    if {$side eq "N"} {set index [expr {1 - $index}]}
    set dp [expr {$side eq "P" ? "DP" : "DN"}]
    return [list G$class$index$side $dp$class$index VCAS$index $class]
}

# substrate strip under the common-source row, tied where source stripes cross
proc tie_stripes {d} {
    set i 0
    foreach sx [dict get $d stripes] {
        if {$i % 2 == 1} {via via1 $sx 1.05 0.2}
        incr i
    }
}

# the nearest x at or right of x where an m2 riser from y1 to y2 meets no other m2
proc free_x {x y1 y2} {
    global shapes
    set lo [expr {min($y1, $y2) - 0.6}]
    set hi [expr {max($y1, $y2) + 0.6}]
    while 1 {
        set clear 1
        foreach shape $shapes {
            lassign $shape layer a b c d
            if {$layer eq "m2" && $b < $hi && $d > $lo && $a < [mx $x] + 0.65 && $c > [mx $x] - 0.65} {
                set clear 0
                break
            }
        }
        if {$clear} {return $x}
        set x [expr {$x + 0.1}]
    }
}

# m2 from a pad at (x, y) across to a free riser and up to the net's track
proc pad_riser {net x y} {
    set rx [free_x [expr {$x + 0.8}] $y [track_y $net $y]]
    rect m2 [expr {min($x, $rx) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $rx) + 0.2}] [expr {$y + 0.2}] $net
    riser $net $rx $y
}

# gate feeds: per segment a series and a bias resistor over a column of
# coupling capacitors, their top plates on topmetal1 input strips
proc feed_row {side x0 x1} {
    global feed_top feed_cap feed_cap_units feed_res gate_res
    set input RFIN$side
    set size [expr {$feed_cap + 1.2}]
    set x $x0
    foreach seg {A0 A1 B0 B1} vb {VGA0 VGA1 VGB0 VGB1} {
        set gate G$seg$side
        set feed F$side$seg
        lassign [res_at RS$side$seg $gate_res [expr {$x + 1.0}] $feed_top] cs top bottom right
        pad_riser $gate [expr {$cs + 2.0}] $top
        lassign [res_at RB$side$seg $feed_res [expr {$right + 3.0}] $feed_top] cb btop bbottom
        pad_riser $gate $cb $btop
        pad_riser $vb $cb $bbottom

        # capacitor column, bottom plates joined in metal5
        set ytop [expr {$feed_top - [lindex $feed_res 1] - 3.0}]
        for {set k 0} {$k < $feed_cap_units} {incr k} {
            set uy [expr {$ytop - $k * ($size + 1.2)}]
            place cap_cmim C$side${seg}_$k $x $uy w $feed_cap l $feed_cap
            if {$k} {rect m5 [expr {$x + $size / 2.0 - 4.0}] [expr {$uy - 0.4}] [expr {$x + $size / 2.0 + 4.0}] [expr {$uy + 1.6}]}
        }

        # series resistor to the block's bottom plates
        set fx [expr {$x + 5.0}]
        set fy [expr {$ytop + 1.6}]
        rect m2 [expr {$fx - 0.2}] [expr {$fy - 0.2}] [expr {$fx + 0.2}] [expr {$bottom + 0.2}] $feed
        via via2 $fx $fy
        stack $fx $fy 3 4 $feed
        via via4 $fx $fy
        rect m5 [expr {$fx - 0.5}] [expr {$ytop - 0.5}] [expr {$fx + 0.5}] [expr {$fy + 0.5}]
        set x [expr {$x + $size + 4.0}]
    }

    # input strips over the top plates, joined at the inner end and led in
    # topmetal2 to the bottom edge beside the centre line
    set ytop [expr {$feed_top - [lindex $feed_res 1] - 3.0}]
    for {set row 0} {$row < $feed_cap_units} {incr row} {
        set cy [expr {$ytop - $row * ($size + 1.2) - $size / 2.0}]
        rect m6 [expr {$x0 - 1.0}] [expr {$cy - 3.0}] $x [expr {$cy + 3.0}]
    }
    set ::input_y [expr {$::feed_bottom + 2.5}]
    set ::input_x [expr {$::axis - 12.0}]
    rect m6 [expr {$x - 5.0}] [expr {$::input_y - 1.7}] $x [expr {$ytop - 0.6}]
    via via6 [expr {$x - 2.5}] $::input_y 2.4
    rect m7 [expr {$x - 4.2}] [expr {$::input_y - 1.7}] [expr {$x - 0.8}] [expr {$::input_y + 1.7}]
    rect m7 [expr {$x - 4.2}] [expr {$::input_y - 1.0}] [expr {$::input_x + 1.0}] [expr {$::input_y + 1.0}]
    if {$x > $x1} {error "gate feeds of half $side reach past its columns"}
    return $x
}

proc half {side x0 numbers} {
    global columns column_fingers cs_finger cas_finger dummy_fingers vflip vaxis
    global cs_cy cs_top cas_top dp_y vcas_y drain_y bus_top replica
    set out [expr {$side eq "P" ? "RFOUTP" : "RFOUTN"}]
    set x $x0
    foreach n $numbers {
        set col [lindex $columns $n]
        incr n
        set name $side$n$vflip
        if {$col eq "dummy"} {
            set d [mos ${name}d sg13_lv_nmos $cs_finger 0.13 $dummy_fingers [expr {$x + 1.0}] $cs_top bottom]
            set xg [expr {[lindex [dict get $d stripes] 0] - 0.6}]
            gate_strap $d $xg VSS
            rect m2 [expr {$xg - 0.2}] -0.25 [expr {$xg + 0.2}] [expr {[dict get $d gy] + 0.2}] VSS
            rect m2 [expr {$xg - 0.2}] -0.25 [expr {[lindex [dict get $d stripes] end] + 0.1}] 0.25 VSS
            foreach sx [dict get $d stripes] {rect m2 [expr {$sx - 0.1}] 0 [expr {$sx + 0.1}] [dict get $d cy] VSS}
            via via2 [expr {$xg + 0.3}] 0 0.3
            set x [expr {$x + 1.0 + [dict get $d w] + 1.5}]
            continue
        }
        if {$col eq "replica"} {
            set index [expr {$side eq "P" ? 0 : 1}]
            foreach {kind spec dnet gnet} [list A $replica(A) XA$index VGA$index B $replica(B) VGB$index VGB$index] {
                lassign $spec wf nf
                set d [mos ${name}r$kind sg13_lv_nmos $wf 0.13 $nf [expr {$x + 1.0}] \
                    [expr {2.5 + $wf + 0.59}] bottom]
                set xg [expr {[lindex [dict get $d stripes] 0] - 0.6}]
                gate_strap $d $xg $gnet
                riser $gnet $xg [dict get $d gy]
                stripes_to $d 0 [track_y $dnet 100] $dnet
                stripes_to $d 1 0 VSS
                tie_stripes $d
                set x [expr {$x + 1.0 + [dict get $d w] + 1.5}]
            }
            continue
        }
        lassign [seg_nets $side $col] gate dp vcas class
        lassign $column_fingers([expr {$n - 1}]) cs_count cas_count

        # cascode above its common-source group
        set c [mos ${name}c sg13_hv_nmos $cas_finger 0.45 $cas_count [expr {$x + 1.2}] $cas_top top]
        set ccx [dict get $c cx]
        set xg [expr {[lindex [dict get $c stripes] 0] - 0.6}]
        gate_strap $c $xg $vcas
        rect m2 [expr {$xg - 0.2}] [expr {[dict get $c gy] - 0.2}] [expr {$xg + 0.2}] [expr {$vcas_y([string index $vcas end]) + 0.2}] $vcas
        via via2 $xg $vcas_y([string index $vcas end])
        set k [lsearch {A0 A1 B0 B1} [string range $dp 2 3]]
        stripes_to $c 1 [expr {$dp_y($k) + 0.15}] $dp [expr {$dp_y($k) + 0.3}]
        stripes_to $c 0 $drain_y $out

        set w [expr {$cs_count * (0.13 + $::pitch_extra) + 0.3}]
        set s [mos ${name}s sg13_lv_nmos $cs_finger 0.13 $cs_count [expr {$ccx - $w / 2.0}] $cs_top bottom]
        set xg [expr {[lindex [dict get $s stripes] 0] - 0.6}]
        gate_strap $s $xg $gate
        riser $gate $xg [dict get $s gy]
        stripes_to $s 0 [expr {$dp_y($k) - 0.15}] $dp [expr {$dp_y($k) - 0.3}]
        stripes_to $s 1 0 VSS
        tie_stripes $s
        set x [expr {$x + 1.2 + [dict get $c w] + 0.8}]
    }

    # dp tracks drop to the channel in the centre gap, beside their capacitors;
    # the upper row's drop lands on the lower row's track
    set x1 [expr {max($x, $::row_end)}]
    foreach k {0 1 2 3} seg {A0 A1 B0 B1} {
        set dp [expr {$side eq "P" ? "DP" : "DN"}]$seg
        set sx [expr {$x1 + 0.8 + 0.8 * $k}]
        rect m3 $x0 [expr {$dp_y($k) - 0.5}] [expr {$sx + 0.3}] [expr {$dp_y($k) + 0.5}] $dp
        if {$vflip} {
            rect m4 [expr {$sx - 0.2}] [expr {$dp_y($k) - 0.2}] [expr {$sx + 0.2}] [expr {2.0 * $vaxis - $dp_y($k) + 0.2}] $dp
        } else {
            riser $dp $sx $dp_y($k) m4
        }
        via via3 $sx $dp_y($k)
    }

    # both halves' vcas tracks meet at the centre line
    foreach k {0 1} {
        rect m3 [expr {$x0 - 1.0}] [expr {$vcas_y($k) - 0.3}] [expr {$x1 + 6.3}] [expr {$vcas_y($k) + 0.3}] VCAS$k
    }
    set sx [expr {$x0 - 8.0}]
    rect m3 [expr {$sx - 0.3}] [expr {$drain_y - 1.0}] $x1 [expr {$drain_y + 1.0}] $out
    # the sheet stops short of the cascodes: over the vcas tracks it put about
    # 130 fF a net to vss and cost common-mode margin
    rect m4 $::edge -0.5 $x1 [expr {$dp_y(3) + 0.5}] VSS
    lappend ::sheets [list [mx $x0] [mx $x1] [my 0]]
    rect psd [expr {$x0 - 0.3}] 0.75 [expr {$x1 + 0.3}] 1.35
    rect psc $x0 0.85 $x1 1.25

    # drain bus in topmetal1 and topmetal2, shared by both rows
    if {!$vflip} {
        rect m6 [expr {$sx - 1.0}] [expr {$drain_y - 1.0}] $x1 $bus_top
        rect m7 [expr {$sx - 1.0}] [expr {$drain_y - 1.0}] $x1 $bus_top
    }
    for {set vx [expr {$x0 + 1.0}]} {$vx < $x1 - 1.0} {set vx [expr {$vx + 4.0}]} {
        via via3 $vx $drain_y 0.3
        rect m4 [expr {$vx - 0.5}] [expr {$drain_y - 0.5}] [expr {$vx + 0.5}] [expr {$drain_y + 0.5}] $out
        via via4 $vx $drain_y 0.3
        rect m5 [expr {$vx - 0.7}] [expr {$drain_y - 0.7}] [expr {$vx + 0.7}] [expr {$drain_y + 0.7}]
        via via5 $vx $drain_y 0.9
    }
    for {set vx [expr {$x0 + 2.0}]} {$vx < $x1 - 3.0 && !$vflip} {set vx [expr {$vx + 5.0}]} {
        via via6 $vx [expr {$drain_y + 8.0}] 2.4
    }

    return $x1
}

# each half folded into two rows about its drain bus, the lower row with the
# replicas; the upper row's gates reach their own tracks over the row by
# links at the outer end
set x0 20.0
set edge -10.0
set vaxis [expr {($drain_y - 1.0 + $bus_top) / 2.0}]
set lower_row {0 1 2 3 4 5 6 7 8 9 18}
set upper_row {0 10 11 12 13 14 15 16 17 18}
foreach side {P N} gate_nets [list [lrange $gates 0 3] [lrange $gates 4 7]] {
    set flip [expr {$side eq "N"}]
    set row_end 0
    set row_end [half $side $x0 $lower_row]
    if {$side eq "P"} {
        set half_end $row_end
        set axis [expr {$half_end + 6.0}]
    }
    set first [llength $shapes]
    set vflip 1
    half $side $x0 $upper_row
    set vflip 0
    set k 0
    foreach gate $gate_nets {
        set lx [expr {$x0 - 9.0 - 0.9 * $k}]
        rect m2 [expr {$lx - 0.2}] [expr {$tracks($gate/up) - 0.2}] [expr {$lx + 0.2}] [expr {2.0 * $vaxis - $tracks($gate/up) + 0.2}] $gate
        via via2 $lx [expr {2.0 * $vaxis - $tracks($gate/up)}]
        via via2 $lx $tracks($gate/up)
        incr k
    }
    rect m4 $edge -0.5 [expr {$edge + 2.0}] [expr {2.0 * $vaxis + 0.5}] VSS

    # spans take drawn coordinates
    set flip 0
    foreach gate $gate_nets {span $gate [expr {2.0 * $vaxis - $tracks($gate/up)}] 0.25 [lrange $shapes $first end]}
    span VSS [expr {2.0 * $vaxis}] 0.5 [lrange $shapes $first end]
}
set flip 0

# drain-midpoint capacitors above the upper rows' gate tracks, top plates
# strapped down to the drain bus, bottom plates on a metal5 strap across
set size [expr {$drain_cap + 1.2}]
set cap_y [expr {2.0 * $vaxis - $tracks([lindex $gates end]/up) + 3.0}]
set mid_y [expr {$cap_y + $size + 3.0}]
foreach flip {0 1} side {P N} {
    for {set k 0} {$k < $drain_cap_units} {incr k} {
        set ux [expr {$x0 + $k * ($size + 1.2)}]
        place cap_cmim CM$side$k $ux [expr {$cap_y + $size}] w $drain_cap l $drain_cap
        rect m6 [expr {$ux + $size / 2.0 - 2.0}] [expr {$bus_top - 1.0}] [expr {$ux + $size / 2.0 + 2.0}] [expr {$cap_y + $size / 2.0}]
        rect m5 [expr {$ux + $size / 2.0 - 2.0}] [expr {$cap_y + $size - 0.5}] [expr {$ux + $size / 2.0 + 2.0}] [expr {$mid_y + 1.0}]
    }
}
set flip 0

# cascode source and neutralising capacitors in one row at the centre line,
# neutralising ones nearest, so only the gate tracks cross over
foreach side {P N} other {N P} {
    set flip [expr {$side eq "N"}]
    feed_row $side $x0 $half_end
    set cap_units {}
    foreach seg {A0 A1 B0 B1} {
        cap CX$side$seg $neutral_cap([string index $seg 0]) $neutral_units([string index $seg 0]) G$seg$other D$side$seg
    }
    foreach seg {A0 A1 B0 B1} {
        cap CD$side$seg $seg_cap([string index $seg 0]) 1 D$side$seg VSS
    }
    cap_row $half_end $feed_top
}
set flip 0
set cap_units {}

# drain midpoint resistor, to vss by a metal4 line down the centre gap
rect m5 $x0 [expr {$mid_y - 1.0}] [expr {2.0 * $axis - $x0}] [expr {$mid_y + 1.0}]
lassign [res_at RM $drain_res [expr {$axis + 2.0}] [expr {$mid_y + 7.0}]] rc rtop rbottom
set sx [expr {$axis + 20.0}]
stack $sx $rbottom 2 4 DRAIN_MID
via via4 $sx $rbottom
rect m5 [expr {$sx - 0.5}] $mid_y [expr {$sx + 0.5}] [expr {$rbottom + 0.5}]
set vx [expr {$axis + 6.0}]
stack $vx $rtop 2 3 VSS
via via3 $vx $rtop
rect m4 [expr {$axis - 0.5}] [expr {$rtop - 0.5}] [expr {$vx + 0.5}] [expr {$rtop + 0.5}] VSS
rect m4 [expr {$axis - 0.5}] -0.5 [expr {$axis + 0.5}] [expr {$rtop + 0.5}] VSS
via via3 $axis 0 0.3

# bias and gate feed devices in one row under the channel
set row_top [expr {$channel_bottom - 3.0}]
foreach i {0 1} {
    lappend bias_devices R$i rppd {*}$bias_res 1 "Y$i VSS" RD$i rppd {*}$damp_res 1 "DAMP$i VSS"
}
lassign [device_row $bias_devices 0.0 $row_top] row_x row_bottom

# capacitors
foreach i {0 1} {
    cap CA$i $bias_cap $bias_cap_units VGA$i VSS
    cap CB$i $bias_cap $vgb_cap_units VGB$i VSS
    cap CC$i $damp_cap $damp_cap_units VCAS$i DAMP$i
}
set cap_row_width [expr {2.0 * $axis}]
set bottom [draw_caps 0.0 [expr {$row_bottom - 8.0}]]

# cascode gate boost: a row a segment under the centre capacitors, mirrored
# about the centre line, rectifiers nearest it, on the group's own tracks
set boost_devices {
    MRPi  sg13_hv_pmos  30    0.45 6   {RFOUTP RFOUTN PKi}
    MRNi  sg13_hv_pmos  30    0.45 6   {RFOUTN RFOUTP PKi}
    MSi   sg13_hv_pmos   6    0.45 1   {VCASi SGi PKi}
    MSUi  sg13_hv_pmos   2    0.45 1   {SGi ONi PKi}
    MWi   sg13_hv_pmos  40    0.45 8   {VMIRi GWi VCASi}
    MRi   sg13_hv_pmos   0.5  0.45 1   {GWi GWi VCASi}
    MBi   sg13_hv_pmos 120    0.45 24  {VSS Xi VCASi}
    MPXi  sg13_hv_pmos  30    0.5  3   {Xi PVi VDD}
    MSDi  sg13_hv_nmos   8    0.45 2   {SGi ONi VSS}
    MIi   sg13_hv_nmos   0.3 10    1   {GWi VDDB VSS}
    MTi   sg13_hv_nmos   0.65 0.45 1   {Xi VCASi RSi VSS}
    MXDi  sg13_hv_nmos   1    0.45 1   {Xi OFFi VSS}
    RKi   rppd           1.0 17.0  1   {RSi VSS}
}

# group tracks, top to bottom, the segments side by side; vcas between the drains
set boost_track_nets {
    RFOUTP {VCAS0 VCAS1} RFOUTN {} {PK0 PK1} {SG0 SG1} {GW0 GW1} {X0 X1}
    {RS0 RS1} {PV0 PV1} {VMIR0 VMIR1} {ON0 ON1} {OFF0 OFF1} VDD VDDB VSS
}
set boost_top [expr {$feed_top - $seg_cap(B) - 1.2 - 2.5}]
set k 0
foreach group $boost_track_nets {
    foreach net $group {set local_tracks($net) [expr {$boost_top - $k * $track_pitch}]}
    incr k
}
set boost_first [llength $shapes]
set boost_row_top [expr {$boost_top - ($k - 1) * $track_pitch - 2.5}]
foreach index {0 1} {
    set flip [expr {$index == 0}]
    device_row $boost_devices [expr {$axis + 14.0}] $boost_row_top $index B
}

# drains down the centre gap in metal5, beside the vss line
for {set vx [expr {$x0 + 1.0}]} {$vx < $half_end - 1.0} {set vx [expr {$vx + 4.0}]} {set last_bus_via $vx}
foreach drain {RFOUTP RFOUTN} {
    set flip [expr {$drain eq "RFOUTN"}]
    set y $local_tracks($drain)
    rect m5 $last_bus_via [expr {$drain_y - 0.7}] [expr {$axis - 0.7}] [expr {$drain_y + 0.7}]
    rect m5 [expr {$axis - 1.6}] [expr {$y - 0.5}] [expr {$axis - 0.7}] [expr {$drain_y + 0.7}]
    set dx [expr {$axis - 1.15}]
    via via4 $dx $y
    rect m4 [expr {$dx - 0.3}] [expr {$y - 0.3}] [expr {$dx + 0.3}] [expr {$y + 0.3}] $drain
    via via3 $dx $y
}

# each vcas net drops in metal4 from both rows' cascode gate tracks, outside
# the drains, to the group's track and on to the channel
foreach index {0 1} {
    set flip $index
    set net VCAS$index
    set y $local_tracks($net)
    set dx [expr {$axis - 2.1}]
    set y2 [expr {2.0 * $vaxis - $vcas_y($index)}]
    rect m4 [expr {$dx - 0.2}] [expr {$y - 0.3}] [expr {$dx + 0.2}] [expr {$y2 + 0.2}]
    via via3 $dx $vcas_y($index)
    via via3 $dx $y2
    rect m4 [expr {$dx - 0.3}] [expr {$y - 0.3}] [expr {$dx + 0.3}] [expr {$y + 0.3}] $net
    via via3 $dx $y
}

# links from the group's tracks down to the lower channel in metal4, in the
# capacitor array's corridor, clear of the bias row's metal2 risers
foreach index {1 0} links {{PV1 VMIR1 OFF1 ON1 VDDB VDD VSS VCAS1} {PV0 VMIR0 OFF0 ON0 VCAS0}} {
    set flip [expr {$index == 0}]
    set x [expr {$axis + 1.0}]
    foreach net $links {
        set y1 $local_tracks($net)
        set y2 $tracks($net)
        rect m4 [expr {$x - 0.2}] [expr {$y2 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}] $net
        via via3 $x $y1
        via via3 $x $y2
        set x [expr {$x + 0.9}]
    }
}
set flip 0

# group tracks over its own risers only, clear of the channel links
foreach net [array names local_tracks] {
    set boost_left($net) [span $net $local_tracks($net) 0.25 [lrange $shapes $boost_first end]]
}
array set boost_y [array get local_tracks]
array unset local_tracks

# tracks across the reach of their risers
foreach key $nets {
    set h [expr {$key eq "VSS/up" ? 0.5 : 0.25}]
    set track_left($key) [span [lindex [split $key /] 0] $tracks($key) $h $shapes]
}

# vss track to sheet, clear of the m4 risers that land on it
foreach sheet $sheets {
    lassign $sheet a b y
    lassign [lsort -real [list $a $b]] a b
    for {set vx [expr {$a + 1.0}]} {$vx < $b - 0.5} {set vx [expr {$vx + 2.0}]} {
        set free 1
        foreach shape $shapes {
            lassign $shape layer sa sb sc sd n
            if {$layer eq "m4" && $n eq "VSS" && $sb < -0.5 && $sa < $vx + 0.8 && $sc > $vx - 0.8} {set free 0}
        }
        if {$free} {via via3 $vx $y 0.3}
    }
}

# substrate ties along the vss track
foreach vx [list [expr {$axis - 3.0}] [expr {$axis - 1.0}] [expr {$axis + 1.0}] [expr {$axis + 3.0}]] {
    via psc $vx 0 0.7
    via via1 $vx 0
    via via2 $vx 0
    rect m1 [expr {$vx - 0.25}] -0.25 [expr {$vx + 0.25}] 0.25 VSS
    rect m2 [expr {$vx - 0.25}] -0.25 [expr {$vx + 0.25}] 0.25 VSS
}

# outputs up to the top edge a third along the bus from its inner end, so
# that the bus feeds them from both sides, on straps just under the slit
# width; inputs down to the bottom edge beside the centre line
set top [expr {$mid_y + 7.0}]
set bus_length [expr {$half_end - $x0 + 9.0}]
set out_x [expr {$half_end - $bus_length / 3.0}]
foreach flip {0 1} {
    rect m7 [expr {$out_x - 14.0}] [expr {$bus_top - 1.0}] [expr {$out_x + 14.0}] $top
    rect m7 [expr {$input_x - 1.0}] $bottom [expr {$input_x + 1.0}] [expr {$input_y + 1.0}]
}
set flip 0

# drawn drain and vss paths for the benches' inductance estimate: a bus or
# sheet that collects its current evenly counts a third of its length to a
# tap at its end, and a ninth to a tap a third along
set paths [open [file join $out pa_paths.txt] w]
puts $paths "# name length_um width_um thickness_um count"
puts $paths [format "drain %.1f %.1f 5.0 1" [expr {$bus_length / 9.0}] [expr {$bus_top - $drain_y + 1.0}]]
puts $paths [format "drain %.1f 28.0 3.0 1" [expr {$top - $bus_top}]]
puts $paths [format "vss %.1f %.1f 0.49 4" [expr {($half_end - $x0) / 3.0 + $x0 - $edge}] [expr {$dp_y(3) + 1.0}]]
close $paths

# ports in the schematic's order, then inner nets under their schematic
# names, so that probes find them
proc track_tag {net name} {
    global tracks track_left
    set key [expr {[info exists tracks($net/up)] ? "$net/up" : $net}]
    tag $name metal3 $track_left($key) $tracks($key)
}
set port_index 0
foreach net {RFINP RFINN RFOUTP RFOUTN IREF ON0 ON1 OFF0 OFF1 VDD VDDB VSS} {
    incr port_index
    switch $net {
        RFINP {tag $net metal7 [expr {$input_x - 0.5}] [expr {$bottom + 0.5}] 1.0 1.0}
        RFINN {tag $net metal7 [expr {2.0 * $axis - $input_x - 0.5}] [expr {$bottom + 0.5}] 1.0 1.0}
        RFOUTP {tag $net metal7 [expr {$out_x - 0.5}] [expr {$top - 0.5}] 1.0 1.0}
        RFOUTN {tag $net metal7 [expr {2.0 * $axis - $out_x - 0.5}] [expr {$top - 0.5}] 1.0 1.0}
        VSS {
            tag VSS metal4 $edge 5.5 1.0 1.0
            tag VSS metal4 [expr {2.0 * $axis - $edge - 1.0}] 5.5 1.0 1.0
        }
        default {track_tag $net $net}
    }
    port make $port_index
}
set inner {
    GA0P ga0p GA1P ga1p GB0P gb0p GB1P gb1p GA0N ga0n GA1N ga1n GB0N gb0n GB1N gb1n
    VCAS0 vcas0 VCAS1 vcas1 VGA0 vga0 VGA1 vga1 VGB0 vgb0 VGB1 vgb1 VMIR0 vmir0 VMIR1 vmir1
    DPA0 xa0_dp DPA1 xa1_dp DPB0 xb0_dp DPB1 xb1_dp DNA0 xa0_dn DNA1 xa1_dn DNB0 xb0_dn DNB1 xb1_dn
    XA0 xbias_xa0 XA1 xbias_xa1
    NR xbias_nr NS0 xbias_ns0 NS1 xbias_ns1 NE0 xbias_ne0 NE1 xbias_ne1 PG0 xbias_pg0 PG1 xbias_pg1
    NVS0 xbias_nvs0 NVS1 xbias_nvs1 NV0 xbias_nv0 NV1 xbias_nv1 PV0 xbias_pv0 PV1 xbias_pv1
    Y0 xbias_y0 Y1 xbias_y1 DAMP0 xbias_cascode_damp0 DAMP1 xbias_cascode_damp1
}
foreach {net name} $inner {track_tag $net $name}
foreach index {0 1} {
    foreach {net name} {PK pk SG sg GW gw X x RS rs} {
        tag xboost_$name$index metal3 $boost_left($net$index) $boost_y($net$index)
    }
}

select top cell
cd $out
writeall force
gds write pa_core.gds
quit -noprompt
