# pi_quad, the drawn interpolator core: run from the project root by `make layout`

set out_dir build/layout
file mkdir $out_dir
drc off
load pi_quad

# grid (um)
set pitch 1.1
set pi_width [expr {13 * $pitch}]
set margin 2.0
set height 20.1
set width [expr {2 * $margin + 6 * $pi_width}]
set y_nrow 4.8
set y_prow 11.2
set vss_rail {0.6 1.4}
set vdd_rail {18.7 19.5}

# met2 tracks: nmos source/drain, gates, pmos source/drain
array set bottom_track {na 4.3 nb 3.7 mix 3.1 enb 2.5 outp 1.9}
array set gate_track {enb 10.5 a 9.9 vss_g 9.3 b 8.7 en 8.1 mix 7.5 vdd_g 6.9}
array set top_track {pa 15.7 pb 16.3 mix 16.9 enb 17.5 outp 18.1}

# columns of one pi: pmos {w left right gate}, nmos {w left right gate}.
# The branches sit A B B A about the middle, so both share one centroid.
set disable_a {{3.4 vdd pa enb} {1.0 na vss en}}
set input_a {{3.4 pa mix a} {1.0 mix na a}}
set input_b {{3.4 mix pb b} {1.0 nb mix b}}
set disable_b {{3.4 pb vdd vss_g} {1.0 vss nb vdd_g}}
proc mirror {column} {
    lassign $column p n
    return [list [lreplace $p 1 2 [lindex $p 2] [lindex $p 1]] [lreplace $n 1 2 [lindex $n 2] [lindex $n 1]]]
}
set columns [list $disable_a $input_a $input_b $disable_b \
    [mirror $disable_b] [mirror $input_b] [mirror $input_a] [mirror $disable_a]]
for {set i 0} {$i < 4} {incr i} {
    lappend columns {{2.6 vdd outp mix} {1.0 vss outp mix}}
}
lappend columns {{0.42 vdd enb en} {0.42 vss enb en}}

# met3 lines of one pi (x from its left edge)
array set line_x {a 2.2 b 6.6 enb 7.7 mix 8.8 outp 11.0}

# the row: position, inputs a and b, output; the dummies tie their inputs to vdd
set row {
    {dummy_left vdd vdd dummy_left}
    {ck0 a b ck0}
    {ck90 c n0 ck90}
    {ck270 cb p0 ck270}
    {ck180 ab bb ck180}
    {dummy_right vdd vdd dummy_right}
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias, and the reach of each track that they land on
proc note {x y} {
    global reach
    set key [format %.3f $y]
    if {[info exists reach($key)]} {
        lassign $reach($key) low high
        set reach($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set reach($key) [list $x $x]
    }
}
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    note $x $y
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    note $x $y
}

# vertical met1 from y1 to a track at y2, with its via
proc drop {x y1 y2} {
    if {$y2 > $y1} {
        rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y2 + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y2 - 0.16}] [expr {$x + 0.13}] $y1
    }
    via1 $x $y2
}

proc device {kind name w x y} {
    box [um $x] [um $y] [um $x] [um $y]
    set defaults [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    if {$kind eq "pfet"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set parameters [dict merge $defaults [list w $w l 0.15 nf 1 guard 0] $contacts]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$parameters
}

# one pi at x0: devices, source/drain and gate wiring
proc draw_pi {tag x0} {
    global pitch pi_width y_nrow y_prow columns vss_rail vdd_rail
    global bottom_track gate_track top_track
    set j 0
    foreach column $columns {
        lassign $column p n
        lassign $p wp p_left p_right p_gate
        lassign $n wn n_left n_right n_gate
        set cx [expr {$x0 + $pitch / 2 + $j * $pitch}]
        device pfet ${tag}_p$j $wp [expr {$cx - 0.545}] $y_prow
        device nfet ${tag}_n$j $wn [expr {$cx - 0.365}] $y_nrow

        # pmos source and drain up to the top tracks or the vdd rail
        set top [expr {$y_prow + 0.5 + $wp - 0.1}]
        foreach net [list $p_left $p_right] x [list [expr {$cx - 0.22}] [expr {$cx + 0.22}]] {
            if {$net eq "vdd"} {
                rect metal1 [expr {$x - 0.13}] $top [expr {$x + 0.13}] [expr {[lindex $vdd_rail 0] + 0.1}]
            } else {
                drop $x $top $top_track($net)
            }
        }

        # nmos source and drain down to the bottom tracks or the vss rail
        set bottom [expr {$y_nrow + 0.13 + 0.1}]
        foreach net [list $n_left $n_right] x [list [expr {$cx - 0.22}] [expr {$cx + 0.22}]] {
            if {$net eq "vss"} {
                rect metal1 [expr {$x - 0.13}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$x + 0.13}] $bottom
            } else {
                drop $x $bottom $bottom_track($net)
            }
        }

        # gates into the middle channel
        set p_pad [expr {$y_prow + 0.295}]
        set n_pad [expr {$y_nrow + $wn + 0.29}]
        if {$p_gate eq $n_gate} {
            rect metal1 [expr {$cx - 0.13}] $n_pad [expr {$cx + 0.13}] $p_pad
            via1 $cx $gate_track($p_gate)
        } else {
            drop $cx $p_pad $gate_track($p_gate)
            drop $cx $n_pad $gate_track($n_gate)
        }
        incr j
    }
}

# local tracks of one pi, each only as long as its vias need, to keep the nodes light
proc local_tracks {} {
    global reach bottom_track gate_track top_track
    set tracks [concat [array get top_track] [array get bottom_track]]
    foreach net {enb a b mix} { lappend tracks $net $gate_track($net) }
    foreach {net y} $tracks {
        lassign $reach([format %.3f $y]) low high
        rect metal2 [expr {$low - 0.25}] [expr {$y - 0.16}] [expr {$high + 0.25}] [expr {$y + 0.16}]
    }
    array unset reach
}

# vertical met3 through via2 at each listed y
proc line {x y1 y2 stops} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y $stops { via2 $x $y }
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# interpolators
set k 0
foreach position $row {
    lassign $position tag in_a in_b out
    set x0 [expr {$margin + $k * $pi_width}]
    draw_pi $tag $x0

    # mix and enb join their three channels; the output leaves downward
    line [expr {$x0 + $line_x(mix)}] [expr {$bottom_track(mix) - 0.2}] [expr {$top_track(mix) + 0.2}] \
        [list $bottom_track(mix) $gate_track(mix) $top_track(mix)]
    line [expr {$x0 + $line_x(enb)}] [expr {$bottom_track(enb) - 0.2}] [expr {$top_track(enb) + 0.2}] \
        [list $bottom_track(enb) $gate_track(enb) $top_track(enb)]
    set x [expr {$x0 + $line_x(outp)}]
    if {[string match dummy* $tag]} {
        line $x [expr {$bottom_track(outp) - 0.2}] [expr {$top_track(outp) + 0.2}] \
            [list $bottom_track(outp) $top_track(outp)]
    } else {
        line $x 0 [expr {$top_track(outp) + 0.2}] [list $bottom_track(outp) $top_track(outp)]
        pin $out metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    }

    # inputs arrive from the top edge, each by the same line
    foreach net {a b} signal [list $in_a $in_b] {
        set x [expr {$x0 + $line_x($net)}]
        if {$signal eq "vdd"} {
            set y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2}]
            line $x [expr {$gate_track($net) - 0.2}] [expr {$y + 0.2}] [list $gate_track($net) $y]
            via1 $x $y
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        } else {
            line $x [expr {$gate_track($net) - 0.2}] $height [list $gate_track($net)]
            pin $signal metal3 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
        }
    }
    local_tracks
    incr k
}

# met3 shields to vss between the pi, so that no output line couples into its neighbour's input
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {$margin + $k * $pi_width}]
    set y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $height
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    via2 $x $y
}

# shared gate tracks: en, and the ties of the always-on disable devices
foreach net {en vdd_g vss_g} {
    set y $gate_track($net)
    rect metal2 0 [expr {$y - 0.16}] $width [expr {$y + 0.16}]
}
foreach x [list 0.73 [expr {$width - 0.73}]] {
    drop $x [expr {[lindex $vdd_rail 0] + 0.1}] $gate_track(vdd_g)
}
foreach x [list 1.33 [expr {$width - 1.33}]] {
    drop $x [expr {[lindex $vss_rail 1] - 0.1}] $gate_track(vss_g)
}

# rails with their taps
rect metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
foreach {rail diff contact} {vss_rail psubdiff psubdiffcont vdd_rail nsubdiff nsubdiffcont} {
    set y [expr {([lindex [set $rail] 0] + [lindex [set $rail] 1]) / 2}]
    rect $diff 0.3 [expr {$y - 0.205}] [expr {$width - 0.3}] [expr {$y + 0.205}]
    rect $contact 0.42 [expr {$y - 0.085}] [expr {$width - 0.42}] [expr {$y + 0.085}]
    rect locali 0.34 [expr {$y - 0.165}] [expr {$width - 0.34}] [expr {$y + 0.165}]
    rect viali 0.42 [expr {$y - 0.085}] [expr {$width - 0.42}] [expr {$y + 0.085}]
}
rect nwell 0 $y_prow $width [expr {[lindex $vdd_rail 1] + 0.1}]

# pins
set y [expr {$gate_track(en)}]
pin en metal2 0 [expr {$y - 0.16}] 0.4 [expr {$y + 0.16}]
pin vdd metal1 0 [lindex $vdd_rail 0] 0.4 [lindex $vdd_rail 1]
pin vss metal1 0 [lindex $vss_rail 0] 0.4 [lindex $vss_rail 1]

select top cell
gds write $out_dir/pi_quad.gds
puts "pi_quad: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
