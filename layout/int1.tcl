# First integrator layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# Start from an empty cell, because Magic would read an earlier run's cells
foreach old [glob -nocomplain *.mag int1.gds] { file delete $old }
load int1
snap internal
tech unlock *

# Grid and pitches, in microns
set device_gap 2.0
set track_pitch 0.7
set trunk_pitch 0.8
set trunk_start -1.5

# Free trunk places beside each feedback-side trunk, which loads the amplifier
set feedback_gap 3

# ---------------------------------------------------------------
# Drawing helpers

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc box_um {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    box_um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw a centred square cut with its landing pads
proc via_at {type x y} {
    set x [grid $x]
    set y [grid $y]
    switch $type {
        mcon {
            rect li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
        }
        via1 {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via1h {
            rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via2 {
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
            rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        via4 {
            rect m4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
            rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
            rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        }
        via3 {
            rect m3 [expr {$x - 0.21}] [expr {$y - 0.165}] [expr {$x + 0.21}] [expr {$y + 0.165}]
            rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

set generated [dict create]

# Return the generator parameters with a tag that keeps their cell name unique.
# The kit names a generated cell by a short hash of its parameters, and two
# devices whose hashes clash would be drawn into one cell.
proc unique_params {generator params} {
    global generated
    set key "$generator $params"
    set tag 0
    while 1 {
        set tagged [expr {$tag == 0 ? $params : [concat $params [list tag $tag]]}]
        set full [dict merge [sky130::${generator}_defaults] $tagged]
        catch {set full [sky130::${generator}_check $full]}
        set def ${generator}_[magic::get_gencell_hash $full]
        if {![dict exists $generated $def] || [dict get $generated $def] eq $key} {
            dict set generated $def $key
            return $tagged
        }
        incr tag
    }
}

# Place a kit device with its origin at x y and return the origin
proc place {generator name x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}[unique_params $generator $params]
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0 * 0.005}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0 * 0.005}]
    set dx [grid [expr {$x - $cx}]]
    set dy [grid [expr {$y - $cy}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }

    # Return to the top cell, because the generator can leave its own cell in edit
    select top cell
    edit
    select clear
    return [list $x $y]
}

# Return the half width and half height of a placed cell's outline
proc outline {name} {
    set b [cellname property [instance list celldef $name] FIXED_BBOX]
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 2.0 * 0.005}] \
                 [expr {([lindex $b 3] - [lindex $b 1]) / 2.0 * 0.005}]]
}

proc use_box {name} {
    select cell $name
    set b [box values]
    select clear
    return [list [expr {[lindex $b 0] * 0.005}] [expr {[lindex $b 1] * 0.005}] \
                 [expr {[lindex $b 2] * 0.005}] [expr {[lindex $b 3] * 0.005}]]
}

# ---------------------------------------------------------------
# Terminals and tracks
#
# Every terminal rises on metal 2 (metal 4 for capacitor plates) to a track in
# the channel next to its row, and every net that has tracks in more than one
# channel joins them on a vertical metal 4 trunk.

set terminals {}
set channel_nets [dict create]

proc terminal {channel net x y layer} {
    global terminals channel_nets
    lappend terminals [list $channel $net $x $y $layer]
    if {![dict exists $channel_nets $channel]} { dict set channel_nets $channel {} }
    if {[lsearch -exact [dict get $channel_nets $channel] $net] < 0} {
        dict lappend channel_nets $channel $net
    }
}

# ---------------------------------------------------------------
# Capacitor array
#
# Each side is 11 columns by 5 rows of unit capacitors, with the n side
# mirrored beside the p side and a ring of dummy units around both.
# R own output (13), I integrating C_I (8), X second state (8), U input (8),
# 0-6 DAC elements (2 each), - dummy. Every group is point-symmetric about the
# centre of its side, so the 13 and 8 groups share one centroid and a linear
# gradient leaves their ratio unchanged. The I and - units of columns 4 and 6
# share the top plate suma, every other column shares topp.
#
#      p side                  n side
#   o o o o o o o o o o o o o o o o o o o o o o o o
#   o 0 4 R X I R I X R 6 3 3 6 R X I R I X R 4 0 o
#   o 1 U X R I R I R X U 2 2 U X R I R I R X U 1 o
#   o - 5 U U - R - U U 5 - - 5 U U - R - U U 5 - o
#   o 2 U X R I R I R X U 1 1 U X R I R I R X U 2 o
#   o 3 6 R X I R I X R 4 0 0 4 R X I R I X R 6 3 o
#   o o o o o o o o o o o o o o o o o o o o o o o o

set array_map {
    "0 4 R X I R I X R 6 3"
    "1 U X R I R I R X U 2"
    "- 5 U U - R - U U 5 -"
    "2 U X R I R I R X U 1"
    "3 6 R X I R I X R 4 0"
}

set unit_w 4.85
set unit_pitch_x 8.0
set unit_half_h 2.625

# Name the bottom-plate net of a unit
proc unit_bottom {code side} {
    switch $code {
        R { return r$side }
        I { return [expr {$side eq "p" ? "fbp" : "fbn"}] }
        X { return x$side }
        U { return u$side }
        - { return short }
        default { return d$code$side }
    }
}

proc unit_top {column side} {
    if {$column == 4 || $column == 6} {
        return [expr {$side eq "p" ? "suma" : "sumb"}]
    }
    return top$side
}

# ---------------------------------------------------------------
# Device rows
#
# A transistor drain rises to the channel above its row, its gate, source and
# body fall to the channel below. Wide devices are split into fingers of at
# most 5 um, so the drawn total width equals the schematic's.

proc fet {name model w l m d g s b} { return [list fet $name $model $w $l $m $d $g $s $b] }
proc cap {name side top bottom} { return [list cap $name $side $top $bottom] }
proc res {name l top bottom b} { return [list res $name $l $top $bottom $b] }

proc fingers {width} {
    set nf [expr {int(ceil($width / 5.0 - 1e-9))}]
    return [list $nf [expr {round(double($width) / $nf * 200.0) / 200.0}]]
}

# Add the two halves of a transmission gate
proc tgate {name a b g gb w} {
    lassign [fingers $w] nf_n w_n
    lassign [fingers [expr {3 * $w}]] nf_p w_p
    return [list \
        [fet ${name}_n nfet_01v8_lvt $w_n 0.15 $nf_n $a $g $b vss] \
        [fet ${name}_p pfet_01v8_lvt $w_p 0.35 $nf_p $a $gb $b vdd]]
}

# Switches of one side
proc side_switches {side} {
    set o [expr {$side eq "p" ? "n" : "p"}]
    set sum [expr {$side eq "p" ? "suma" : "sumb"}]
    set input [expr {$side eq "p" ? "inp" : "inn"}]
    set dac [expr {$side eq "p" ? "dac1" : "dac1b"}]
    set list {}
    lappend list {*}[tgate xt${side}1 top$side vsum p1e p1e_b 10]
    lappend list {*}[tgate xt${side}2 top$side $sum p2e p2e_b 40]
    lappend list {*}[tgate xsu${side}1 $input u$side p1 p1_b 8]
    lappend list {*}[tgate xsu${side}2 u$side vcm p2 p2_b 8]
    lappend list {*}[tgate xsx${side}1 x2$o x$side p1 p1_b 4]
    lappend list {*}[tgate xsx${side}2 x$side vcm p2 p2_b 8]
    lappend list {*}[tgate xsr${side}1 fb$o r$side p1 p1_b 4]
    lappend list {*}[tgate xsr${side}2 r$side vcm p2 p2_b 12]
    lappend list {*}[tgate xcl${side}1 $sum clm$side clear clear_b 2]
    lappend list {*}[tgate xcl${side}2 clm$side fb$side clear clear_b 2]
    lappend list {*}[tgate xcl${side}3 clm$side vcm clear_b clear 1]
    for {set k 0} {$k < 7} {incr k} {
        set d d$k$side
        lappend list {*}[tgate xsd$k${side}0 $d vcm p1 p1_b 1]
        lappend list [fet xmd$k${side}1 nfet_01v8_lvt 1 0.15 1 $d p2 ${d}n vss]
        lappend list [fet xmd$k${side}2 nfet_01v8_lvt 1 0.15 1 ${d}n ${dac}_$k vrn vss]
        lappend list [fet xmd$k${side}3 pfet_01v8_lvt 2 0.35 1 $d p2_b ${d}p vdd]
        lappend list [fet xmd$k${side}4 pfet_01v8_lvt 2 0.35 1 ${d}p ${dac}_$k vrp vdd]
    }
    return $list
}

# ---------------------------------------------------------------
# OTA1
#
# Every size of the amplifier is set here, as width, length and multiplier.
# Nets of the amplifier's own are prefixed xota_, its ports carry the
# integrator's nets.

array set ota_size {
    bias          {12 0.8 1}
    nbias_p       {12 0.8 1}
    nbias_n       {2 0.5 1}
    casn_p        {12 0.8 1}
    casn_n        {0.7 1 1}
    casp_n        {2 0.5 1}
    casp_p        {3 1 1}
    tail          {2 0.5 14}
    input         {4 0.5 8}
    start         {0.5 0.5 1}
    cascode_n     {4 0.5 4}
    cascode_p     {8 1 20}
    load          {8 0.35 8}
    drive         {3.5 0.35 48}
    sink          {2 0.5 48}
    zero          {4.87}
    miller        {12.25}
    cm_tail       {2 0.5 7}
    cm_pair       {4 0.5 4}
    cmfb_p        {8 0.35 4}
    ctrl_cap      {12}
    clear_n       {1 0.15 1}
    clear_p       {3 0.35 1}
    sense_cap     {7.07}
    out_n         {4 0.15 1}
    out_p         {6 0.35 1}
    vcm_switch    {1 0.15 1}
    ctrl_switch   {4 0.15 1}
    ctrl_switch_p {6 0.35 1}
    empty_switch  {0.5 0.15 1}
    bypass_bias   {22}
    bypass_cas    {15}
}

proc ota_fet {name model size d g s b} {
    global ota_size
    lassign $ota_size($size) w l m
    return [fet $name $model $w $l $m $d $g $s $b]
}

proc ota_devices {} {
    global ota_size
    set o xota_
    set list {}
    lappend list [ota_fet xota_mp_bias pfet_01v8 bias bias bias vdd vdd]
    lappend list [ota_fet xota_mp_nbias pfet_01v8 nbias_p ${o}nbias bias vdd vdd]
    lappend list [ota_fet xota_mn_nbias nfet_01v8 nbias_n ${o}nbias ${o}nbias vss vss]
    lappend list [ota_fet xota_mp_casn pfet_01v8 casn_p ${o}casn bias vdd vdd]
    lappend list [ota_fet xota_mn_casn nfet_01v8_lvt casn_n ${o}casn ${o}casn ${o}tail vss]
    lappend list [ota_fet xota_mn_casp nfet_01v8 casp_n ${o}casp ${o}nbias vss vss]
    lappend list [ota_fet xota_mp_casp pfet_01v8_lvt casp_p ${o}casp ${o}casp vdd vdd]
    lappend list [ota_fet xota_mn_tail nfet_01v8 tail ${o}tail ${o}nbias vss vss]
    foreach side {p n} input {sumb suma} out {outp outn} {
        lappend list [ota_fet xota_m_input_$side nfet_01v8_lvt input ${o}drain_$side $input ${o}tail vss]
        lappend list [ota_fet xota_m_start_$side nfet_01v8 start ${o}drain_$side ${o}nbias vss vss]
        lappend list [ota_fet xota_m_casn_$side nfet_01v8_lvt cascode_n ${o}first_$side ${o}casn ${o}drain_$side vss]
        lappend list [ota_fet xota_m_casp_$side pfet_01v8_lvt cascode_p ${o}first_$side ${o}casp ${o}load_$side vdd]
        lappend list [ota_fet xota_m_load_$side pfet_01v8 load ${o}load_$side ${o}cmfb vdd vdd]
        lappend list [ota_fet xota_m_drive_$side pfet_01v8_lvt drive $out ${o}first_$side vdd vdd]
        lappend list [ota_fet xota_m_sink_$side nfet_01v8 sink $out ${o}nbias vss vss]
        lappend list [res xota_r_zero_$side [lindex $ota_size(zero) 0] ${o}first_$side ${o}zero_$side vss]
        lappend list [cap xota_c_miller_$side [lindex $ota_size(miller) 0] ${o}zero_$side $out]
    }
    lappend list [ota_fet xota_mn_cm_tail nfet_01v8 cm_tail ${o}cm_tail ${o}nbias vss vss]
    lappend list [ota_fet xota_mn_cm_sense nfet_01v8_lvt cm_pair ${o}cmfb ${o}ctrl ${o}cm_tail vss]
    lappend list [ota_fet xota_mn_cm_reference nfet_01v8_lvt cm_pair vdd vcm ${o}cm_tail vss]
    lappend list [ota_fet xota_mp_cmfb pfet_01v8 cmfb_p ${o}cmfb ${o}cmfb vdd vdd]
    lappend list [cap xota_c_ctrl [lindex $ota_size(ctrl_cap) 0] ${o}ctrl vss]
    foreach side {p n} output {fbp fbn} {
        lappend list [ota_fet xota_s_clear_$side nfet_01v8_lvt clear_n $output clear ${o}ctrl vss]
        lappend list [ota_fet xota_s_clear_${side}_b pfet_01v8_lvt clear_p $output clear_b ${o}ctrl vdd]
    }
    foreach pair {a b} sense {p1 p2} reset {p2 p1} sense_b {p1_b p2_b} {
        foreach side {p n} output {fbp fbn} {
            set top ${o}${pair}_top_$side
            set bottom ${o}${pair}_bottom_$side
            lappend list [cap xota_c_sense_${pair}_$side [lindex $ota_size(sense_cap) 0] $top $bottom]
            lappend list [ota_fet xota_s_${pair}_out_${side}_n nfet_01v8_lvt out_n $output $sense $top vss]
            lappend list [ota_fet xota_s_${pair}_out_${side}_p pfet_01v8_lvt out_p $output $sense_b $top vdd]
            lappend list [ota_fet xota_s_${pair}_vcm_$side nfet_01v8_lvt vcm_switch vcm $reset $top vss]
            lappend list [ota_fet xota_s_${pair}_ctrl_$side nfet_01v8_lvt ctrl_switch $bottom $sense ${o}ctrl vss]
            lappend list [ota_fet xota_s_${pair}_ctrl_${side}_b pfet_01v8_lvt ctrl_switch_p $bottom $sense_b ${o}ctrl vdd]
            lappend list [ota_fet xota_s_${pair}_empty_$side nfet_01v8_lvt empty_switch $bottom $reset vcm vss]
        }
    }
    lappend list [cap xota_c_bypass_bias [lindex $ota_size(bypass_bias) 0] bias vdd]
    lappend list [cap xota_c_bypass_nbias [lindex $ota_size(bypass_bias) 0] ${o}nbias vss]
    lappend list [cap xota_c_bypass_casn [lindex $ota_size(bypass_cas) 0] ${o}casn ${o}tail]
    lappend list [cap xota_c_bypass_casp [lindex $ota_size(bypass_cas) 0] ${o}casp vdd]
    return $list
}

# ---------------------------------------------------------------
# Device geometry

# Return the width of a device before it is drawn
proc device_width {spec} {
    switch [lindex $spec 0] {
        fet {
            lassign $spec kind name model w l nf
            set pitch [expr {$nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29}]
            return [expr {$nf * $pitch + 2.0}]
        }
        cap { return [expr {[lindex $spec 2] + 2.3}] }
        res { return 3.0 }
    }
}

# Return the nets that rise from a device and the nets that fall from it
proc device_nets {spec} {
    switch [lindex $spec 0] {
        fet { return [list [list [lindex $spec 6]] [lrange $spec 7 9]] }
        cap { return [list {} [lrange $spec 3 4]] }
        res { return [list [list [lindex $spec 3]] [lrange $spec 4 5]] }
    }
}

# Draw a body tie on the left side of a guard ring
proc body_tie {name x y below net} {
    lassign [outline $name] hw hh
    set tx [expr {$x - $hw}]
    set ty [expr {$y - $hh + 0.6}]
    rect mcon [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
    rect m1 [expr {$tx - 0.115}] [expr {$ty - 0.145}] [expr {$tx + 0.115}] [expr {$ty + 0.145}]
    via_at via1 $tx $ty
    terminal $below $net $tx $ty m2
}

# Place a device so that its outline starts at y_bottom; return its origin
proc place_at_bottom {generator name x y_bottom params} {
    place $generator $name $x $y_bottom $params
    set b [use_box $name]
    set shift [grid [expr {$y_bottom - [lindex $b 1]}]]
    select cell $name
    move n ${shift}um
    select clear
    return [expr {$y_bottom + $shift}]
}

# Draw a transistor and register its terminals
# The generator is asked for every gate contact on the bottom row (min_allc 0),
# so one poly bar can join them, and it widens the finger pitch of gates shorter
# than 0.185 um to 0.48 um.
proc draw_fet {spec x y_bottom above below} {
    lassign $spec kind name model w l nf d g s b
    set gate_to_contact [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set y [place_at_bottom sky130_fd_pr__$model $name $x $y_bottom [list w $w l $l nf $nf m 1 \
        guard 1 full_metal 0 viagate 100 topc 0 botc 1 min_allc 0 viasrc 100 viadrn 100]]
    set pitch [expr {$nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29}]
    set y0 [expr {$y + [grid [expr {($gate_to_contact + 0.035) / 2.0 + 1e-6}]]}]
    set bottom [expr {$y0 - $w / 2.0}]
    set top [expr {$y0 + $w / 2.0}]
    set yc [expr {$bottom - $gate_to_contact}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xlast [expr {$x + $nf * $pitch / 2.0}]

    # Join the gate contacts
    if {$nf > 1} {
        rect poly [expr {$x0 + $pitch / 2.0 - 0.165}] [expr {$yc - 0.165}] \
            [expr {$xlast - $pitch / 2.0 + 0.165}] [expr {$yc + 0.165}]
        rect li [expr {$x0 + $pitch / 2.0 - 0.165}] [expr {$yc - 0.085}] \
            [expr {$xlast - $pitch / 2.0 + 0.165}] [expr {$yc + 0.085}]
    }
    rect m1 [expr {$x0 - 0.18}] [expr {$yc - 0.115}] \
        [expr {$xlast - $pitch / 2.0 + 0.145}] [expr {$yc + 0.115}]
    via_at via1h $x0 $yc
    terminal $below $g $x0 $yc m2

    # Strap drains and sources
    if {$nf == 1} {
        via_at via1 $x0 $y0
        via_at via1 $xlast $y0
        terminal $above $d $x0 $y0 m2
        terminal $below $s $xlast $y0 m2
    } else {
        set yd [expr {$top - 0.25}]
        set ys [expr {$bottom + 0.25}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $pitch}]
            if {$k % 2 == 0} {
                via_at via1 $xk $yd
                set last_drain $xk
            } else {
                via_at via1 $xk $ys
                set last_source $xk
            }
        }
        rect m2 $x0 [expr {$yd - 0.18}] $last_drain [expr {$yd + 0.18}]
        rect m2 [expr {$x0 + $pitch}] [expr {$ys - 0.18}] $last_source [expr {$ys + 0.18}]
        terminal $above $d $x0 $yd m2
        terminal $below $s $last_source $ys m2
    }
    body_tie $name $x $y $below $b
}

# Draw a resistor and register its terminals
proc draw_res {spec x y_bottom above below} {
    lassign $spec kind name l top_net bottom_net b
    set y [place_at_bottom sky130_fd_pr__res_high_po_1p41 $name $x $y_bottom [list l $l guard 1]]
    set half [expr {$l / 2.0 + 1.0}]
    via_at via1 $x [expr {$y + $half}]
    via_at via1 $x [expr {$y - $half}]
    terminal $above $top_net $x [expr {$y + $half}] m2
    terminal $below $bottom_net $x [expr {$y - $half}] m2
    body_tie $name $x $y $below $b
}

# Draw a capacitor; return its origin and plate positions
proc draw_cap {name side x y} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $side l $side]
    set half_metal3 [expr {($side + 1.86) / 2.0}]
    set top_x [expr {$x - $half_metal3 + 0.2 + $side / 2.0}]
    set bottom_x [expr {$x + $half_metal3 - 0.26}]
    return [list $top_x $bottom_x]
}

set obstacles {}

# Draw a capacitor in a device row and register its plates
proc draw_row_cap {spec x y_bottom below} {
    global obstacles track_bottom
    lassign $spec kind name side top_net bottom_net
    set y [expr {$y_bottom + ($side + 0.4) / 2.0}]
    lassign [draw_cap $name $side $x $y] top_x bottom_x

    # Keep trunks off the capacitor and its plate risers
    set half [expr {($side + 1.86) / 2.0 + 0.8}]
    set channel_bottom [dict get $track_bottom c[string range $below 1 end-5].low]
    lappend obstacles [list [expr {$x - $half}] $channel_bottom [expr {$x + $half}] [expr {$y + $side / 2.0 + 0.8}]]
    terminal $below $top_net $top_x $y m4
    terminal $below $bottom_net $bottom_x $y m4
}

# ---------------------------------------------------------------
# Rows of devices

# Group the devices by the rows they may share. The devices on top-plate nets
# get rows of their own, nearest the array, so that no sampling net shares
# their channels. The switches on the feedback side get a row just below the
# input pair, so the feedback trunks end at the amplifier's sense switches
# instead of running down to the sampling switches.
set groups [dict create switches {} amplifier {} feedback {} input {} top {}]
foreach spec [concat [side_switches p] [side_switches n] [ota_devices]] {
    set name [lindex $spec 1]
    if {[regexp {^x(t[pn][12]|cl[pn]1)_} $name]} {
        dict lappend groups top $spec
    } elseif {[regexp {^x(sr[pn]1|cl[pn][23])_} $name]} {
        dict lappend groups feedback $spec
    } elseif {[string match xota_m_input_* $name]} {
        dict lappend groups input $spec
    } elseif {[string match xota_* $name]} {
        dict lappend groups amplifier $spec
    } else {
        dict lappend groups switches $spec
    }
}

# Return the side of the block that a device belongs to, p, n or c for shared
proc device_side {name} {
    if {[regexp {^x(t|su|sx|sr|cl)([pn])} $name -> kind side]} { return $side }
    if {[regexp {^x[sm]d[0-9]([pn])} $name -> side]} { return $side }
    if {[string match xota_* $name] && [regexp {_([pn])(_[np]|_b)?$} $name -> side]} { return $side }
    return c
}

# Pack shared devices into rows centred on the block
proc pack_centred {specs} {
    global x_mid half_width device_gap
    set rows {}
    set row {}
    set used 0.0
    foreach spec [concat $specs [list {}]] {
        set width [expr {$spec eq "" ? 0.0 : [device_width $spec]}]
        if {$spec eq "" || ($used + $width > 2 * $half_width && [llength $row] > 0)} {
            set x [expr {$x_mid - ($used - $device_gap) / 2.0}]
            set placed {}
            foreach item $row {
                set w [device_width $item]
                lappend placed [list $item [expr {$x + $w / 2.0}]]
                set x [expr {$x + $w + $device_gap}]
            }
            if {[llength $placed] > 0} { lappend rows $placed }
            set row {}
            set used 0.0
        }
        if {$spec ne ""} {
            lappend row $spec
            set used [expr {$used + $width + $device_gap}]
        }
    }
    return $rows
}

# Pack p devices leftwards and n devices rightwards from the centre, mirrored
proc pack_mirrored {p_specs n_specs} {
    global x_mid half_width device_gap
    set rows {}
    set row {}
    set left [expr {$x_mid - $device_gap / 2.0}]
    set right [expr {$x_mid + $device_gap / 2.0}]
    set count [expr {max([llength $p_specs], [llength $n_specs])}]
    for {set i 0} {$i < $count} {incr i} {
        set p [lindex $p_specs $i]
        set n [lindex $n_specs $i]
        set wp [expr {$p eq "" ? 0.0 : [device_width $p]}]
        set wn [expr {$n eq "" ? 0.0 : [device_width $n]}]
        if {[llength $row] > 0 && ($x_mid - $left + $wp > $half_width || $right + $wn - $x_mid > $half_width)} {
            lappend rows $row
            set row {}
            set left [expr {$x_mid - $device_gap / 2.0}]
            set right [expr {$x_mid + $device_gap / 2.0}]
        }
        if {$p ne ""} {
            lappend row [list $p [expr {$left - $wp / 2.0}]]
            set left [expr {$left - $wp - $device_gap}]
        }
        if {$n ne ""} {
            lappend row [list $n [expr {$right + $wn / 2.0}]]
            set right [expr {$right + $wn + $device_gap}]
        }
    }
    if {[llength $row] > 0} { lappend rows $row }
    return $rows
}

# Draw the p side under the p half of the array and the n side mirrored beside it
set x_mid [expr {1.0 + 3.355 + 11.5 * $unit_pitch_x}]
set half_width [expr {$x_mid - 1.0}]
set rows {}
dict for {group specs} $groups {
    set sides [dict create p {} n {} c {}]
    foreach spec $specs { dict lappend sides [device_side [lindex $spec 1]] $spec }
    lappend rows {*}[pack_centred [dict get $sides c]]
    lappend rows {*}[pack_mirrored [dict get $sides p] [dict get $sides n]]
}

# Return the height that a set of tracks needs
proc tracks_height {nets} {
    global track_pitch
    set n [llength $nets]
    if {$n == 0} { return 0.0 }
    return [expr {($n - 1) * $track_pitch + 1.8}]
}

set top_nets {suma topp sumb topn}

# Rank a net by its side: the p side's feedback net, DAC nodes and other nets,
# the shared nets, then the n side's in mirror order
proc side_rank {net} {
    if {$net eq "fbp"} { return 0 }
    if {$net eq "fbn"} { return 6 }
    if {[regexp {^d[0-9]p} $net]} { return 1 }
    if {[regexp {^d[0-9]n} $net]} { return 5 }
    if {[regexp {(^|_)(inp|x2n|outp|dac1_[0-9])$|(_p|p)$} $net]} { return 2 }
    if {[regexp {(^|_)(inn|x2p|outn|dac1b_[0-9])$|(_n|n)$} $net]} { return 4 }
    return 3
}

# Return nets in the order their tracks and trunks take, so that no p net runs
# beside its n twin. The feedback sides come first and last, because a
# capacitance between them, or to a sampling net, loads the amplifier
# differentially.
proc side_order {nets} {
    set keyed {}
    foreach net $nets { lappend keyed [list [side_rank $net] $net] }
    set order {}
    foreach item [lsort -integer -index 0 [lsort -index 1 $keyed]] { lappend order [lindex $item 1] }
    return $order
}

# Return a channel's tracks in order, nearest the devices first. The top-plate
# nets come last, each between vss shields, so that no other riser crosses them
# and no sampling net runs beside them.
proc channel_order {nets {channel ""}} {
    global top_nets
    set order {}

    # Line an array channel with vss, so the top plates beside it see no track
    if {[regexp {^a[0-9]} $channel]} {
        return [list vss#edge0 {*}[side_order $nets] vss#edge1]
    }
    foreach net [side_order $nets] {
        if {[lsearch -exact $top_nets $net] < 0} { lappend order $net }
    }
    set shield 0
    foreach net $top_nets {
        if {[lsearch -exact $nets $net] >= 0} {
            if {$shield == 0} {
                lappend order vss#0
                incr shield
            }

            # Leave an empty track either side of a summing node, whose every
            # femtofarad to ground slows the first amplifier's settling
            if {[string match sum* $net]} {
                lappend order space#$shield.a $net space#$shield.b vss#$shield
            } else {
                lappend order $net vss#$shield
            }
            incr shield
        }
    }
    return $order
}

proc row_nets {row which} {
    set nets {}
    foreach item $row {
        set spec [lindex $item 0]
        foreach net [lindex [device_nets $spec] $which] {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

# Channel k lies under row k. Its low tracks take the drains of row k - 1,
# its high tracks the gates, sources, bodies and plates of row k.
set track_top [dict create]
set track_bottom [dict create]
set y 0.0
set row_count [llength $rows]
for {set k 0} {$k <= $row_count} {incr k} {
    set low_nets [channel_order [expr {$k > 0 ? [row_nets [lindex $rows [expr {$k - 1}]] 0] : {}}]]
    set high_nets [channel_order [expr {$k < $row_count ? [row_nets [lindex $rows $k] 1] : {}}]]
    dict set track_bottom c$k.low $y
    set y [expr {$y + [tracks_height $low_nets] + 0.4}]
    set y [expr {$y + [tracks_height $high_nets]}]
    dict set track_top c$k.high $y
    set y [expr {$y + 0.6}]
    if {$k == $row_count} { break }

    # Place the devices of row k
    set row [lindex $rows $k]
    puts "int1: row $k of $row_count, [llength $row] devices"
    set row_top $y
    foreach item $row {
        lassign $item spec cx
        set name [lindex $spec 1]
        set above c[expr {$k + 1}].low
        set below c$k.high
        switch [lindex $spec 0] {
            fet { draw_fet $spec $cx $y $above $below }
            res { draw_res $spec $cx $y $above $below }
            cap { draw_row_cap $spec $cx $y $below }
        }
        set b [use_box $name]
        set row_top [expr {max($row_top, [lindex $b 3])}]
    }
    set y [expr {$row_top + 0.6}]
}
set devices_top $y

# ---------------------------------------------------------------
# Draw the capacitor array

puts "int1: capacitor array"
set array_x0 [expr {1.0 + 3.355}]
set array_columns 24

proc unit_x {column} {
    global array_x0 unit_pitch_x
    return [expr {$array_x0 + $column * $unit_pitch_x}]
}

# Collect each channel's nets, from the lowest active row upwards
# Every channel also carries vss, which ties the shields under the top-plate columns.
set array_channel_nets [dict create]
for {set r 4} {$r >= 0} {incr r -1} {
    set nets {vss}
    foreach side {p n} {
        set codes [lindex $array_map $r]
        for {set c 0} {$c < 11} {incr c} {
            set net [unit_bottom [lindex $codes $c] $side]
            if {$net ne "short" && [lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    dict set array_channel_nets $r $nets
}

# Place the top-plate channel, the bottom ring row, then each active row above its channel
set row_y [dict create]
set y [expr {$devices_top + 0.4}]
set y [expr {$y + [tracks_height [channel_order $top_nets]]}]
dict set track_top atop.high $y
set y [expr {$y + 0.4 + $unit_half_h}]
dict set row_y ring_bottom $y
set y [expr {$y + $unit_half_h}]
for {set r 4} {$r >= 0} {incr r -1} {
    set y [expr {$y + 0.7}]
    dict set track_bottom a$r $y
    set y [expr {$y + [tracks_height [channel_order [dict get $array_channel_nets $r] a$r]]}]
    dict set track_top a$r.high $y
    set y [expr {$y + 0.7}]
    set y [expr {$y + $unit_half_h}]
    dict set row_y $r $y
    set y [expr {$y + $unit_half_h}]
}
set y [expr {$y + 1.3 + $unit_half_h}]
dict set row_y ring_top $y

# Draw every unit
for {set column 0} {$column < $array_columns} {incr column} {
    foreach key {ring_bottom 4 3 2 1 0 ring_top} {
        set x [unit_x $column]
        set y [dict get $row_y $key]
        set name xunit_${column}_$key
        lassign [draw_cap $name $unit_w $x $y] top_x bottom_x
        set ring [expr {$column == 0 || $column == $array_columns - 1 || [string match ring* $key]}]
        if {$ring} {
            rect m4 $top_x [expr {$y - 1.0}] $bottom_x [expr {$y + 1.0}]
            continue
        }
        if {$column <= 11} {
            set side p
            set map_column [expr {$column - 1}]
        } else {
            set side n
            set map_column [expr {22 - $column}]
        }
        set code [lindex [lindex $array_map $key] $map_column]
        set bottom_net [unit_bottom $code $side]
        if {$bottom_net eq "short"} {
            rect m4 $top_x [expr {$y - 1.0}] $bottom_x [expr {$y + 1.0}]
        } else {
            terminal a$key.high $bottom_net $bottom_x [expr {$y - 2.565}] m4
        }
    }
}

# Join the ring of dummy units and tie it to vss
foreach key {ring_bottom ring_top} {
    set y [dict get $row_y $key]
    rect m4 [unit_x 0] [expr {$y - 1.0}] [expr {[unit_x [expr {$array_columns - 1}]] + 3.0}] [expr {$y + 1.0}]
}
foreach column [list 0 [expr {$array_columns - 1}]] {
    set x [expr {[unit_x $column] - 0.73}]
    rect m4 [expr {$x - 1.0}] [dict get $row_y ring_bottom] [expr {$x + 1.0}] [dict get $row_y ring_top]
}
terminal a4.high vss [expr {[unit_x 0] - 0.73}] [dict get $row_y 4] m4

# Shield every column from the next on metal 4, so that no bottom-plate strip or
# riser sees the top plates of the next column
for {set column 0} {$column < $array_columns - 1} {incr column} {
    set x [expr {[unit_x $column] + 4.19}]
    rect m4 [expr {$x - 0.2}] [dict get $row_y ring_bottom] [expr {$x + 0.2}] [dict get $row_y ring_top]
}

# Join each column's top plates and take them over the ring to their channel.
# The array's channels run their tracks on metal 2 under a vss shield on metal 3
# wherever a top-plate column crosses them, because any capacitance from a
# sampling plate's bottom net to the top plates would add to that branch's weight.
# The columns step up to metal 5 to pass over the bottom ring.
for {set column 1} {$column < $array_columns - 1} {incr column} {
    set side [expr {$column <= 11 ? "p" : "n"}]
    set map_column [expr {$side eq "p" ? $column - 1 : 22 - $column}]
    set net [unit_top $map_column $side]
    set x [expr {[unit_x $column] - 0.73}]
    set step_y [expr {[dict get $track_top a4.high] - 0.9}]
    rect m4 [expr {$x - 0.4}] $step_y [expr {$x + 0.4}] [expr {[dict get $row_y 0] + $unit_half_h + 0.45}]
    via_at via4 $x $step_y
    set ty [expr {[dict get $track_top atop.high] - 0.9 - [lsearch -exact [channel_order $top_nets] $net] * $track_pitch}]
    rect m5 [expr {$x - 0.8}] $ty [expr {$x + 0.8}] $step_y
    via_at via4 $x $ty
    terminal atop.high $net $x $ty m4
    for {set r 0} {$r <= 4} {incr r} {
        terminal a$r.high vss $x [dict get $track_top a$r.high] shield
    }
}

# ---------------------------------------------------------------
# Draw risers, tracks and trunks

puts "int1: tracks and trunks"

set ports {
    inp inn x2p x2n outp outn fbp fbn vrp vrn vcm vsum
    dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
    dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
    p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss bias
}
set inner_labels {suma sumb xota_ctrl xota_tail}

# Return the layer of a channel's tracks
proc track_layer {channel} {
    return [expr {[regexp {^a[0-9]} $channel] ? "m2" : "m3"}]
}

# Give every channel's tracks their heights
set track_y [dict create]
dict for {channel nets} $channel_nets {
    set i 0
    foreach net [channel_order $nets $channel] {
        if {[dict exists $track_top $channel]} {
            set ty [expr {[dict get $track_top $channel] - 0.9 - $i * $track_pitch}]
        } else {
            set ty [expr {[dict get $track_bottom $channel] + 0.9 + $i * $track_pitch}]
        }
        dict set track_y $channel,$net $ty
        incr i
    }
}

# Draw each terminal's riser and landing via
set track_span [dict create]
foreach t $terminals {
    lassign $t channel net x y layer
    set ty [dict get $track_y $channel,$net]
    if {$layer eq "m2"} {
        rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $ty
        via_at via2 $x $ty
    } elseif {$layer eq "shield"} {
        set tracks [llength [channel_order [dict get $channel_nets $channel] $channel]]
        set y1 [expr {$y - 1.25 - ($tracks - 1) * $track_pitch}]
        rect m3 [expr {$x - 3.0}] $y1 [expr {$x + 3.0}] [expr {$y - 0.55}]
        via_at via2 $x $ty
    } elseif {[track_layer $channel] eq "m2"} {
        rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
        via_at via3 $x $ty
        rect m3 $x [expr {$ty - 0.165}] [expr {$x + 0.55}] [expr {$ty + 0.165}]
        via_at via2 [expr {$x + 0.55}] $ty
    } else {
        rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $ty
        via_at via3 $x $ty
    }
    set key $channel,$net
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] x1 x2
        dict set track_span $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

# Run each shield as far as the top-plate tracks beside it
dict for {channel nets} $channel_nets {
    set x2 {}
    foreach net [expr {[regexp {^a[0-9]} $channel] ? $nets : $top_nets}] {
        if {[dict exists $track_span $channel,$net]} {
            lappend x2 [lindex [dict get $track_span $channel,$net] 1]
        }
    }
    if {$x2 eq ""} { continue }
    set x2 [expr {[tcl::mathfunc::max {*}$x2] + 0.6}]
    foreach net [channel_order $nets $channel] {
        if {[string match vss#* $net]} { dict set track_span $channel,$net [list $x2 $x2] }
    }
}

# Collect the tracks of every net
set net_tracks [dict create]
dict for {key span} $track_span {
    lassign [split $key ,] channel net
    dict lappend net_tracks [lindex [split $net #] 0] $key
}

# Give a trunk to every net with more than one track, and to every labelled net.
# The nets of the array and vss get trunks left of the block. Every other net
# gets a trunk among its own devices, on a free line that crosses no capacitor.
set trunk_x [dict create]
set trunk_index 0
set right_index 0
set right_trunk_start [expr {[unit_x [expr {$array_columns - 1}]] + 3.355 + 1.5}]
set local_nets {}
foreach net [side_order [dict keys $net_tracks]] {
    set labelled [expr {[lsearch -exact $ports $net] >= 0 || [lsearch -exact $inner_labels $net] >= 0}]
    if {[llength [dict get $net_tracks $net]] < 2 && !$labelled} { continue }
    set in_array [expr {$net eq "vss"}]
    foreach key [dict get $net_tracks $net] {
        if {[regexp {^a[0-9]} $key]} { set in_array 1 }
    }
    set feedback [expr {$net eq "fbp" || $net eq "fbn"}]
    if {$in_array && [side_rank $net] > 3} {
        if {$feedback} { incr right_index $feedback_gap }
        dict lappend trunk_x $net [expr {$right_trunk_start + $right_index * $trunk_pitch}]
        incr right_index
    } elseif {$in_array} {
        dict lappend trunk_x $net [expr {$trunk_start - $trunk_index * $trunk_pitch}]
        incr trunk_index
        if {$feedback} { incr trunk_index $feedback_gap }
    } else {
        lappend local_nets $net
    }
}

# Keep the trunks off the top-plate columns where they land in their channel
for {set column 1} {$column < $array_columns - 1} {incr column} {
    set x [expr {[unit_x $column] - 0.73}]
    lappend obstacles [list [expr {$x - 1.5}] [dict get $track_bottom c$row_count.low] [expr {$x + 1.5}] [dict get $track_top atop.high]]
}

# Return whether a trunk at x from y1 to y2 is clear of capacitors and other trunks
proc trunk_free {x y1 y2 clearance} {
    global obstacles local_trunks
    foreach o $obstacles {
        lassign $o ox1 oy1 ox2 oy2
        if {$x > $ox1 && $x < $ox2 && $y2 > $oy1 && $y1 < $oy2} { return 0 }
    }
    foreach t $local_trunks {
        lassign $t tx ty1 ty2 tclearance
        if {abs($x - $tx) < max($clearance, $tclearance) && $y2 > $ty1 - 1.0 && $y1 < $ty2 + 1.0} { return 0 }
    }
    return 1
}

# Place the top-plate nets first, with wider clearance, then the busiest nets
set local_trunks {}
set order {}
foreach net $local_nets {
    set rank [expr {[lsearch -exact $top_nets $net] >= 0 ? 1000 : [llength [dict get $net_tracks $net]]}]
    lappend order [list $net $rank]
}
foreach item [lsort -integer -decreasing -index 1 $order] {
    set net [lindex $item 0]
    set clearance [expr {[lsearch -exact $top_nets $net] >= 0 ? 2.4 : 1.6}]
    set xs {}
    set ys {}
    foreach key [dict get $net_tracks $net] {
        lappend xs {*}[dict get $track_span $key]
        lappend ys [dict get $track_y $key]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    set xs [lsort -real $xs]
    set centre [lindex $xs [expr {[llength $xs] / 2}]]
    set own {}
    foreach t $terminals {
        if {[lindex $t 1] eq $net} { lappend own [lindex $t 2] }
    }
    set found ""
    for {set step 0} {$step < 800} {incr step} {
        set x [grid [expr {$centre + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.4}]]
        if {$x < 1.0 || $x > $right_trunk_start - 1.0} { continue }

        # Keep the trunk's vias clear of the net's own riser vias
        set near 0
        foreach riser $own {
            if {abs($x - $riser) < 0.75} { set near 1 }
        }
        if {!$near && [trunk_free $x $y1 $y2 $clearance]} {
            set found $x
            break
        }
    }
    if {$found eq ""} {
        set found [expr {$trunk_start - $trunk_index * $trunk_pitch}]
        incr trunk_index
    }
    lappend local_trunks [list $found $y1 $y2 $clearance]
    dict lappend trunk_x $net $found
}

# Draw the tracks
dict for {key span} $track_span {
    lassign [split $key ,] channel net
    set net [lindex [split $net #] 0]
    set layer [track_layer $channel]
    lassign $span x1 x2
    set x2 [expr {$x2 + 0.55}]
    set ty [dict get $track_y $key]
    if {[dict exists $trunk_x $net]} {
        set x1 [tcl::mathfunc::min $x1 {*}[dict get $trunk_x $net]]
        set x2 [tcl::mathfunc::max $x2 {*}[dict get $trunk_x $net]]
        foreach x [dict get $trunk_x $net] {
            via_at via3 $x $ty
            if {$layer eq "m2"} {
                set step [expr {$x > [lindex $span 1] ? -0.55 : 0.55}]
                rect m3 $x [expr {$ty - 0.165}] [expr {$x + $step}] [expr {$ty + 0.165}]
                via_at via2 [expr {$x + $step}] $ty
            }
        }
    }
    rect $layer [expr {$x1 - 0.2}] [expr {$ty - 0.15}] [expr {$x2 + 0.2}] [expr {$ty + 0.15}]
}

# Draw the trunks and label them
dict for {net xs} $trunk_x {
    set ys {}
    foreach key [dict get $net_tracks $net] { lappend ys [dict get $track_y $key] }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    foreach x $xs { rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
    set x [lindex $xs 0]
    box_um [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y1 + 0.4}]
    label $net c metal4

    # Number the ports in the schematic's order, which the extracted netlist keeps
    set index [lsearch -exact $ports $net]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# ---------------------------------------------------------------
# Write the cell

puts "int1: [llength $terminals] terminals, [dict size $trunk_x] trunks"
select top cell
writeall force
gds write int1.gds
puts "int1: wrote $out_dir/int1.gds"
quit -noprompt
