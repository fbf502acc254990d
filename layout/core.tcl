# SNICA drawn core

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load core_build

# Grid and drawing helpers

proc grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

set drawing 0

proc rect {layer x0 y0 x1 y1} {
    if {!$::drawing} return
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# Via of 0.2 um centred on a point, with metal pads where asked
proc via {type x y {pads {}} {pad 0.3}} {
    set half [expr {$pad / 2.0}]
    foreach layer $pads { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {generator x y params} {
    if {!$::drawing} return
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell $generator [string map {:: _} $generator]_[incr ::serial] doports 0 {*}$params
}

# Device units
#
# A MOS unit has its guard ring's outer corner at (x, y), its gate contact
# below the channel and drain, gate and source left to right. A unit whose
# drain, gate or source is the ring's net is strapped to the ring in Metal1.
# Drain and source leave upwards as Metal2 stubs and the gate downwards,
# except on a dummy, whose terminals are all strapped.

proc mos_size {w l} { return [list [expr {$l + 1.70}] [expr {$w + 1.95}]] }

proc mos {type w l drain gate source ring x y} {
    lassign [mos_size $w $l] width height
    place sg13g2::sg13_lv_${type}mos [expr {$x + 0.15}] [expr {$y + 0.15}] \
        [list w $w l $l nf 1 guard 1 topc 0 botc 1 diff_gate_space 0.31 gate_to_polycont 0.40 viasrc -10 viadrn -10]
    set xd [expr {$x + 0.66}]
    set xg [expr {$x + 0.85 + $l / 2.0}]
    set xs [expr {$x + 1.04 + $l}]
    set top [expr {$y + $w + 0.83}]
    set strap [expr {max(0.2, min(0.9, $w - 0.3))}]
    set pins {}
    set dummy [expr {$drain eq $ring && $gate eq $ring && $source eq $ring}]
    if {$drain eq $ring} {
        rect metal1 [expr {$x + 0.15}] [expr {$y + 1.3}] $xd [expr {$y + 1.3 + $strap}]
    }
    if {$source eq $ring} {
        rect metal1 $xs [expr {$y + 1.3}] [expr {$x + $width - 0.15}] [expr {$y + 1.3 + $strap}]
    }
    if {!$dummy} {
        lappend pins [list $drain $xd $top up] [list $source $xs $top up]
    } elseif {$w < 2} {
        # no stub leaves a dummy, so the pads of Metal2 on a narrow one's
        # drain and source are lengthened upwards to the layer's minimum area
        set yc [expr {$y + 1.13 + $w / 2.0}]
        foreach xp [list $xd $xs] { rect metal2 [expr {$xp - 0.1}] [expr {$yc - 0.145}] [expr {$xp + 0.1}] [expr {$yc + 0.6}] }
    }
    if {$gate eq $ring} {
        rect metal1 [expr {$xg - 0.1}] [expr {$y + 0.15}] [expr {$xg + 0.1}] [expr {$y + 0.7}]
        rect metal2 [expr {$xg - 0.1}] [expr {$y + 0.1}] [expr {$xg + 0.1}] [expr {$y + 0.9}]
    } else { lappend pins [list $gate $xg [expr {$y + 0.7}] down] }
    return $pins
}

# An rppd bar from (x, y) upwards, its top and bottom heads as stubs
proc bar {w l top bottom x y} {
    place sg13g2::rppd $x $y [list w $w l $l guard 0 bar 0]
    set xc [expr {$x + $w / 2.0}]
    return [list [list $top $xc [expr {$y + $l + 0.67}] up] [list $bottom $xc [expr {$y + 0.19}] down]]
}

# A MIM capacitor with both plates brought down to Metal2 below its corner
proc mim {w l top bottom x y} {
    place sg13g2::cap_cmim $x $y [list w $w l $l]
    set xb [expr {$x + 1.0}]
    set xt [expr {$x + $w - 0.8}]
    rect metal5 [expr {$xb - 0.4}] [expr {$y - 1.4}] [expr {$xb + 0.4}] $y
    rect metal6 [expr {$xt - 1.0}] [expr {$y - 4.0}] [expr {$xt + 1.0}] [expr {$y + 2.0}]
    rect metal5 [expr {$xt - 0.5}] [expr {$y - 3.8}] [expr {$xt + 0.5}] [expr {$y - 2.8}]
    rect via5 [expr {$xt - 0.31}] [expr {$y - 3.61}] [expr {$xt + 0.31}] [expr {$y - 2.99}]
    set pins {}
    foreach {net xp yp} [list $bottom $xb [expr {$y - 1.0}] $top $xt [expr {$y - 3.3}]] {
        via via4 $xp $yp {metal4 metal5} 0.4
        via via3 $xp $yp {metal3 metal4} 0.4
        via via2 $xp $yp {metal2 metal3} 0.4
        lappend pins [list $net $xp $yp down]
    }
    return $pins
}

# Rows
#
# A row is a list of units placed left to right. Units of the same kind,
# size and ring net share their guard-ring sides, so an array sits in one
# ring and, for PMOS, in one well. A change of kind starts a new ring after
# a gap wide enough for two wells on different nets.

proc unit_key {unit} { return [lrange $unit 0 2][lindex $unit end] }

proc unit_width {unit} {
    switch [lindex $unit 0] {
        n - p { return [lindex [mos_size [lindex $unit 1] [lindex $unit 2]] 0] }
        res { return [lindex $unit 1] }
        cap { return [expr {[lindex $unit 1] + 1.2}] }
        gap { return [lindex $unit 1] }
    }
}

proc unit_height {unit} {
    switch [lindex $unit 0] {
        n - p { return [lindex [mos_size [lindex $unit 1] [lindex $unit 2]] 1] }
        res { return [expr {[lindex $unit 2] + 0.86}] }
        cap { return [expr {[lindex $unit 2] + 6.2}] }
        gap { return 0 }
    }
}

# Lay out one row from (x, y) and return its width, height and pins
proc row_draw {units x y} {
    set x0 $x
    set pins {}
    set previous ""
    set height 0
    set ring_start ""
    set ring_tied 1
    set ring_net ""
    foreach unit [concat $units [list {gap 0}]] {
        set kind [lindex $unit 0]
        set key [unit_key $unit]
        set shared [expr {$key eq $previous && $kind in {n p}}]
        # close the previous ring with a stub to its net
        if {!$shared && $ring_start ne ""} {
            if {!$ring_tied} {
                set ytop [expr {$y + $ring_height - 0.15}]
                via via1 [expr {$ring_start + 0.15}] $ytop {metal1 metal2}
                lappend pins [list $ring_net [expr {$ring_start + 0.15}] $ytop up]
            }
            set ring_start ""
        }
        if {$previous ne "" && !$shared && $kind ne "gap"} {
            set x [expr {$x + ($kind eq "p" || [string index $previous 0] eq "p" ? 2.5 : 1.0)}]
        }
        switch $kind {
            n - p {
                lassign $unit kind w l drain gate source ring
                if {$shared} { set x [expr {$x - 0.3}] }
                if {$ring_start eq ""} {
                    set ring_start $x
                    set ring_tied 0
                    set ring_net $ring
                    set ring_height [unit_height $unit]
                }
                set unit_pins [mos $kind $w $l $drain $gate $source $ring $x $y]
                if {($source eq $ring || $drain eq $ring) && $gate ne $ring} { set ring_tied 1 }
                set pins [concat $pins $unit_pins]
            }
            res {
                lassign $unit kind w l top bottom
                set pins [concat $pins [bar $w $l $top $bottom $x $y]]
            }
            cap {
                lassign $unit kind w l top bottom
                set pins [concat $pins [mim $w $l $top $bottom $x [expr {$y + 5.0}]]]
            }
        }
        set x [expr {$x + [unit_width $unit]}]
        set height [expr {max($height, [unit_height $unit])}]
        set previous [expr {$kind eq "gap" ? "" : $key}]
    }
    return [list [expr {$x - $x0}] $height $pins]
}

# Circuit
#
# Unit lists follow the schematic's device names. Drain, gate, source and
# ring (bulk) nets are those of the core, with the first stage's inner nets
# under their own names. A dummy has every terminal on its ring's net.

proc repeat {count unit} { return [lrepeat $count $unit] }

# Resistor of length l as k straight bars in series, joined through the router
proc resistor {name w l a b {k 0}} {
    if {$k == 0} { set k [expr {int(ceil($l / 80.0))}] }
    set segment [grid [expr {double($l) / $k}]]
    set bars {}
    for {set i 0} {$i < $k} {incr i} {
        set from [expr {$i == 0 ? $a : "${name}_$i"}]
        set to [expr {$i == $k - 1 ? $b : "${name}_[expr {$i + 1}]"}]
        if {$i % 2} {
            lappend bars [list res $w $segment $from $to]
        } else {
            lappend bars [list res $w $segment $to $from]
        }
    }
    return $bars
}

# Interleave two lists of bars in the order a b b a a b b a ...
proc abba {a b} {
    set result {}
    foreach {a0 a1} $a {b0 b1} $b {
        foreach item [list $a0 $b0 $b1 $a1] { if {$item ne ""} { lappend result $item } }
    }
    return $result
}

set pair_a {p 20 0.5 fp inp sp sp}
set pair_b {p 20 0.5 fn inn sn sn}
set pair {}
for {set i 0} {$i < 20} {incr i} {
    lappend pair [expr {$i % 4 == 0 || $i % 4 == 3 ? $pair_a : $pair_b}]
}
set pair_dummy {p 20 0.5 sp sp sp sp}

set modulator {
    {n 0.5 0.13 vss vss vss vss}
    {n 0.5 0.13 inp p1 det vss} {n 0.5 0.13 inn p2 det vss}
    {n 0.5 0.13 inn p1 trim vss} {n 0.5 0.13 inp p2 trim vss}
    {p 0.5 0.13 vdd vdd vdd vdd}
    {p 0.5 0.13 inp p1b det vdd} {p 0.5 0.13 inn p2b det vdd}
    {p 0.5 0.13 inn p1b trim vdd} {p 0.5 0.13 inp p2b trim vdd}
}

set sinks {}
for {set i 0} {$i < 38} {incr i} {
    lappend sinks [expr {$i % 4 == 0 || $i % 4 == 3 ? {n 10 4 fp nref rs1 vss} : {n 10 4 fn nref rs2 vss}}]
}
set sink_dummy {n 10 4 vss vss vss vss}

set tail_dummy {p 10 2 rt rt rt rt}

set rows [list \
    [concat [list $sink_dummy] $sinks [list $sink_dummy]] \
    [concat \
        {{n 20 4 ib ib rb0 vss} {n 10 4 pref ib rb1 vss} {n 10 4 nref nref rn0 vss}} \
        {{n 2 4 nv nv vss vss} {n 2 4 nt nt vss vss} {n 2 4 ct nt vss vss} {n 2 4 ct nt vss vss}} \
        {{n 4 4 vdd mid cf1 vss} {n 4 4 cm vref cf2 vss}} \
        [repeat 4 {n 2 4 outp nt vss vss}] {{n 20 1 vdd op outp vss} {n 2 4 gk1 fp vss vss}} \
        {{n 10 2 on gk1 fp vss} {n 10 2 op gk2 fn vss} {n 10 2 op gk2 fn vss} {n 10 2 on gk1 fp vss}} \
        {{n 2 4 gk2 fn vss vss} {n 20 1 vdd on outn vss}} [repeat 4 {n 2 4 outn nt vss vss}]] \
    [concat \
        {{p 10 2 pref pref rp0 rp0} {p 10 2 nt pref rp1 rp1} {p 10 2 nx pref rp2 rp2}} \
        {{p 10 2 cm cm ru0 ru0} {p 10 2 gk1 pref rq1 rq1}} \
        [list $tail_dummy] [repeat 34 {p 10 2 st pref rt rt}] [list $tail_dummy] \
        {{p 10 2 gk2 pref rq2 rq2}} \
        {{p 10 2 on cm ru1 ru1} {p 10 2 op cm ru2 ru2} {p 10 2 op cm ru2 ru2} {p 10 2 on cm ru1 ru1}}] \
    [concat $modulator [list $pair_dummy] $pair [list $pair_dummy]] \
    [concat \
        [resistor rb0 0.5 77 rb0 vss] [resistor rb1 0.5 154 rb1 vss] [resistor rn0 0.5 129 rn0 vss] \
        [resistor rra 0.5 385 vdd vref] [resistor rrb 0.5 257 vref nv] [resistor rx 0.5 250 nx nref] \
        [resistor rp0 0.5 100 vdd rp0] [resistor rp1 0.5 100 vdd rp1] [resistor rp2 0.5 100 vdd rp2] \
        [resistor ru0 0.5 80 vdd ru0] [resistor rf1 0.5 100 cf1 ct] [resistor rf2 0.5 100 cf2 ct] \
        {{res 0.5 78 vss vss}} \
        [abba \
            [concat [resistor rlp0 0.5 176 op lp1] [resistor rlp1 0.5 176 lp1 lp2] [resistor rlp2 0.5 176 lp2 lp3] \
                    [resistor rlp3 0.5 176 lp3 lp4] [resistor rlp4 0.5 176 lp4 lp5] [resistor rlp5 0.5 176 lp5 mid]] \
            [concat [resistor rln0 0.5 176 on ln1] [resistor rln1 0.5 176 ln1 ln2] [resistor rln2 0.5 176 ln2 ln3] \
                    [resistor rln3 0.5 176 ln3 ln4] [resistor rln4 0.5 176 ln4 ln5] [resistor rln5 0.5 176 ln5 mid]]] \
        {{res 0.5 78 vss vss} {gap 1} {res 4 30 vss vss}} \
        [abba [resistor rsp 4 60 sp st 2] [resistor rsn 4 60 sn st 2]] \
        {{res 4 30 vss vss} {gap 1}} [resistor rt 17 100 vdd rt] {{gap 1} {res 4.5 30.5 vss vss}} \
        [abba [resistor rs1 4.5 61 rs1 vss 2] [resistor rs2 4.5 61 rs2 vss 2]] \
        {{res 4.5 30.5 vss vss}} \
        [resistor rq1 0.5 100 vdd rq1] [resistor rq2 0.5 100 vdd rq2] \
        [resistor ru1 0.5 40 vdd ru1] [resistor ru2 0.5 40 vdd ru2]] \
    {{cap 14 14 op mid} {gap 4} {cap 16 16 mid vss} {gap 4} {cap 14 14 on mid}} \
]

# Space resistor bars
set spaced {}
foreach row $rows {
    set list {}
    foreach unit $row {
        if {[lindex $unit 0] eq "res" && [llength $list] && [lindex $list end 0] eq "res"} { lappend list {gap 1.0} }
        lappend list $unit
    }
    lappend spaced $list
}
set rows $spaced

# Router
#
# Every row has a channel below it for the stubs that leave downwards and
# one above it for those that leave upwards. Each net gets a Metal3 track in
# each channel that it touches, shared with other nets where their spans
# leave room, and a Metal4 riser joins a net's tracks across channels.

set wide {vdd vss}
proc track_width {net} { return [expr {$net in $::wide ? 1.0 : 0.3}] }
proc riser_width {net} { return [expr {$net in $::wide ? 2.0 : 0.3}] }

# Centre every row about x = 0 and collect its pins
set starts {}
set heights {}
set row_pins {}
foreach row $rows {
    set start [expr {-[lindex [row_draw $row 0 0] 0] / 2.0}]
    lassign [row_draw $row $start 0] width height pins
    lappend starts $start
    lappend heights $height
    lappend row_pins $pins
}
set channels [expr {2 * [llength $rows]}]

# Sort pins into channels, 2r below row r and 2r + 1 above it
array set spans {}
array set net_channels {}
set r 0
foreach pins $row_pins {
    foreach pin $pins {
        lassign $pin net x y side
        set channel [expr {2 * $r + ($side eq "up")}]
        if {![info exists spans($channel,$net)]} { lappend net_channels($net) $channel }
        lappend spans($channel,$net) $x
    }
    incr r
}

# Shield the input tracks below the pair from the tail row's channel
foreach channel $net_channels(inp) {
    if {$channel % 2} continue
    set xs {}
    foreach key [array names spans $channel,*] { set xs [concat $xs $spans($key)] }
    if {$channel ni $net_channels(vss)} { lappend net_channels(vss) $channel }
    lappend spans($channel,vss) [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
}

# Allocate one riser for each net in more than one channel, near its pins
set risers {}
foreach net [concat $wide [lsort [array names net_channels]]] {
    if {[info exists riser($net)] || [llength $net_channels($net)] < 2} continue
    set list [lsort -integer $net_channels($net)]
    set low [lindex $list 0]
    set high [lindex $list end]
    set xs {}
    foreach channel $list { set xs [concat $xs $spans($channel,$net)] }
    set centre [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set half [expr {[riser_width $net] / 2.0}]
    for {set step 0} {1} {incr step} {
        set x [grid [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.6}]]
        set free 1
        foreach other $risers {
            lassign $other - xo ho lo hi
            if {$lo <= $high && $low <= $hi && abs($x - $xo) < $half + $ho + 0.3} { set free 0; break }
        }
        if {$free} break
    }
    set riser($net) $x
    lappend risers [list $net $x $half $low $high]
    foreach channel $list { lappend spans($channel,$net) $x }
}

# Pack each channel's spans into tracks, left edge first
array set track_row {}
array set channel_height {}
array set row_offset {}
for {set channel 0} {$channel < $channels} {incr channel} {
    set items {}
    foreach key [array names spans $channel,*] {
        set net [lindex [split $key ,] 1]
        set xs $spans($key)
        lappend items [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set ends {}
    set row_widths {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net low high
        set index -1
        if {$net ni $wide} {
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + 0.4 < $low && [lindex $row_widths $i] < 0.5} { set index $i; break }
            }
        }
        if {$index < 0} {
            set index [llength $ends]
            lappend ends $high
            lappend row_widths [track_width $net]
        } else {
            lset ends $index $high
        }
        set track_row($channel,$net) [list $index $low $high]
    }
    set y 0
    set offsets {}
    foreach width $row_widths {
        lappend offsets [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + 0.3}]
    }
    set channel_height($channel) $y
    set row_offset($channel) $offsets
}

# Stack channels and rows from the bottom
set y 0
set bases {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set channel_base([expr {2 * $r}]) $y
    set y [expr {$y + $channel_height([expr {2 * $r}]) + 1.0}]
    lappend bases $y
    set y [expr {$y + [lindex $heights $r] + 1.0}]
    set channel_base([expr {2 * $r + 1}]) $y
    set y [expr {$y + $channel_height([expr {2 * $r + 1}]) + 1.0}]
}
proc track_y {channel net} {
    return [expr {$::channel_base($channel) + [lindex $::row_offset($channel) [lindex $::track_row($channel,$net) 0]]}]
}

# Draw devices and stubs
set drawing 1
set r 0
foreach row $rows start $starts base $bases {
    foreach pin [lindex [row_draw $row $start $base] 2] {
        lassign $pin net x y side
        set channel [expr {2 * $r + ($side eq "up")}]
        set ty [track_y $channel $net]
        set half [expr {[track_width $net] / 2.0}]
        if {$side eq "up"} {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + $half}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$ty - $half}] [expr {$x + 0.1}] $y
        }
        rect via2 [expr {$x - 0.1}] [expr {$ty - $half + 0.05}] [expr {$x + 0.1}] [expr {$ty + $half - 0.05}]
    }
    incr r
}

# Draw tracks
foreach key [array names track_row] {
    lassign [split $key ,] channel net
    lassign $track_row($key) - low high
    set ty [track_y $channel $net]
    set half [expr {[track_width $net] / 2.0}]
    rect metal3 $low [expr {$ty - $half}] $high [expr {$ty + $half}]
}

# Draw risers with a via on every track of their net
foreach item $risers {
    lassign $item net x half low high
    set ys {}
    foreach channel $net_channels($net) { lappend ys [track_y $channel $net] }
    set tw [expr {[track_width $net] / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $tw - 0.05}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $tw + 0.05}]
    foreach ty $ys {
        rect via3 [expr {$x - $half + 0.05}] [expr {$ty - $tw + 0.05}] [expr {$x + $half - 0.05}] [expr {$ty + $tw - 0.05}]
    }
}

# Label the ports on their first track
set index 0
foreach net {vdd vss det trim p1 p1b p2 p2b ib outp outn} {
    set channel [lindex $net_channels($net) 0]
    lassign $track_row($channel,$net) - low high
    set ty [track_y $channel $net]
    box [grid $low]um [grid [expr {$ty - 0.1}]]um [grid [expr {$low + 0.2}]]um [grid [expr {$ty + 0.1}]]um
    label $net c metal3
    port make [incr index]
}

# Write the core flat, because units that share ring sides overlap
flatten core
load core
select top cell
puts "core: [box width] x [box height] um"
gds write $out/core.gds
quit -noprompt
