# DEVICE SIZES (equal to circuits/equalizer.sp)
set pair_w 40        ;# xm1 xm2, total width
set pair_l 0.13
set pair_ng 10
set tail_w 165       ;# xmtail1 xmtail2
set tail_l 0.5
set tail_ng 33
set nic_w 52         ;# xmnic1 xmnic2
set nic_l 0.13
set nic_ng 26
set ntail_w 150      ;# xmntail1 xmntail2
set ntail_l 0.5
set ntail_ng 30
set diode_w 6        ;# xmdiode
set diode_l 0.5
set diode_ng 3
set switch_w {3 6 12} ;# xmsw0 xmsw1 xmsw2
set switch_l 0.13
set switch_ng {1 1 2}
set rs_w 1           ;# xrs, rppd
set rs_l 5.25
set rnic_w 1         ;# xrnic, rppd
set rnic_l 1.6
set rd_w 2           ;# xrdp xrdn, rppd
set rd_l 1.15
set rb_w 0.5         ;# xrb*, rhigh
set rb_l 30
set unit_w 10.5       ;# bank unit MIM, one for bit 0, two for bit 1, four for bit 2
set cc_w 9.9         ;# xcc1 xcc2

# PLACEMENT
set tail_y 2.0
set pair_x 6.0
set nic_x 0.0
set unit_gap 0.6
set via_cover 40
set array_x 5.0
set cell_size [expr {max($unit_w, $cc_w) + 1.2}]
set array_pitch [expr {$cell_size + 0.75}]
set array_right [expr {$array_x + 3 * $array_pitch + $cell_size}]
set np_x [expr {$array_right + 2.25}]
set nn_x [expr {$array_right + 3.75}]
set rb_x0 [expr {$array_right + 6.25}]
set rb_pitch 1.5
set switch_x [list [expr {$array_right + 23.25}] [expr {$array_right + 20.75}] [expr {$array_right + 17.75}]]

# STRAP LEVELS
# The tails and the pairs reach sp, sn, np and nn on straps of their own (levels 1 and 2 from below,
# 3 and 4 from above), joined by the trunks. Metal2 from above and below never interleave that way.
# The NIC tails have two lower levels of their own. Their straps then pass under the pair tails to the
# np and nn trunks wherever the pair tails end, so the tail widths are free.
set vss_y 0.55
set ib_y 1.35
set strap_pitch 1.0
set nic_level1_y [expr {$tail_y + max(double($tail_w) / $tail_ng, double($ntail_w) / $ntail_ng) + 1.45}]
set nic_level2_y [expr {$nic_level1_y + $strap_pitch}]
set level1_y [expr {$nic_level2_y + $strap_pitch}]
set level2_y [expr {$level1_y + $strap_pitch}]
set level3_y [expr {$level2_y + $strap_pitch}]
set level4_y [expr {$level3_y + $strap_pitch}]
set gate_low_y [expr {$level4_y + 0.6}]
set row_y [expr {$gate_low_y + 0.55}]
set drain_pitch 2.0

if {$pair_ng % 2 || $nic_ng % 2} {
    error "pair and NIC finger counts must be even, they are drawn in two-finger units"
}

# HELPERS
proc fmt {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Vias stacked from metal lo to metal hi, for example 1 to 4. The metals between get pads large
# enough for the minimum area rules.
proc stack {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        via via$level $x $y
        if {$level > $lo} {
            rect metal$level [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
        }
    }
}

proc hline {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $h}] [expr {max($y1, $y2) + 0.15}]
}

proc place {name device x y args} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sg13g2::$device $name {*}$args
}

# Stripes that go up have their vias at the top and stripes that go down at the bottom, so Metal2
# of two nets never runs side by side. The generator's drains are the even stripes, and the pair
# units turn them round (outer "source") to keep their output junctions small.
proc mos {name x y w l nf {outer drain}} {
    global via_cover
    if {$outer eq "drain"} {
        set vias [list viadrn -$via_cover viasrc +$via_cover]
    } else {
        set vias [list viadrn +$via_cover viasrc -$via_cover]
    }
    place $name sg13_lv_nmos $x $y w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 {*}$vias
}

proc pitch {l} { return [expr {$l + 0.38}] }
proc mos_width {l nf} { return [expr {$nf * [pitch $l] + 0.3}] }
proc stripe_x {x l k} { return [expr {$x + 0.15 + $k * [pitch $l]}] }

# Every other stripe from the first one given is carried on Metal2 to a strap level above or below
# the device, so straps never run over the gates.
proc up_to {x y w l nf first level} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        set sx [stripe_x $x $l $k]
        rect metal2 [expr {$sx - 0.1}] [expr {$y + 0.37 + $w - 0.4}] [expr {$sx + 0.1}] [expr {$level + 0.15}]
        via via2 $sx $level
    }
}

proc down_to {x y w l nf first level} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        set sx [stripe_x $x $l $k]
        rect metal2 [expr {$sx - 0.1}] [expr {$level - 0.15}] [expr {$sx + 0.1}] [expr {$y + 0.77}]
        via via2 $sx $level
    }
}

# Gate bars of one device joined on Metal1 to a row bar above (top) or below (bottom), by a stub at
# each end so that no stub lies over the stripes that rise to the outputs.
proc gate_to {x y w l nf side bar_y} {
    set x1 [expr {$x + 0.15}]
    set x2 [expr {$x + [mos_width $l $nf] - 0.15}]
    if {$side eq "top"} {
        set y1 [expr {$y + $w + 0.485}]
        set y2 [expr {$bar_y + 0.15}]
    } else {
        set y1 [expr {$bar_y - 0.15}]
        set y2 [expr {$y + 0.255}]
    }
    rect metal1 $x1 $y1 [expr {$x1 + 0.3}] $y2
    rect metal1 [expr {$x2 - 0.3}] $y1 $x2 $y2
}

proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# A dummy unit: every terminal on one Metal1 plate, taken to the VSS strap on Metal4 beside the row.
proc dummy {name x y w l nf side} {
    global vss_y
    mos $name $x $y $w $l $nf
    set width [mos_width $l $nf]
    if {$side eq "left"} {
        set drop_x [expr {$x - 0.5}]
        rect metal1 [expr {$x - 0.8}] $y [expr {$x + $width}] [expr {$y + $w + 0.74}]
    } else {
        set drop_x [expr {$x + $width + 0.5}]
        rect metal1 $x $y [expr {$x + $width + 0.8}] [expr {$y + $w + 0.74}]
    }
    set mid [expr {$y + 0.37 + $w / 2.0}]
    stack $drop_x $mid 1 4
    vline metal4 $drop_x $vss_y $mid
    via via3 $drop_x $vss_y
}

# Resistor above two strap levels: its bottom end drops on Metal2 and its top end on Metal4, so the
# two drops never meet.
# Two-finger units in ABBA order between two dummies, A units draining to a_y and B units to b_y.
# Returns the first unit's left edge, the last unit's right edge and the right dummy's x.
proc abba_row {x0 wf l units a b a_y b_y dummy_name} {
    global row_y unit_gap level3_y level4_y gate_low_y
    set unit [mos_width $l 2]
    set top_y [expr {$row_y + $wf + 0.74 + 0.45}]
    dummy ${dummy_name}0 $x0 $row_y $wf $l 2 left
    set first [expr {$x0 + $unit + $unit_gap}]
    for {set i 0} {$i < 2 * $units} {incr i} {
        set x [expr {$first + $i * ($unit + $unit_gap)}]
        if {(($i + 1) / 2) % 2 == 0} {
            mos ${a}_$i $x $row_y $wf $l 2 source
            up_to $x $row_y $wf $l 2 1 $a_y
            down_to $x $row_y $wf $l 2 0 $level4_y
            gate_to $x $row_y $wf $l 2 top $top_y
        } else {
            mos ${b}_$i $x $row_y $wf $l 2 source
            up_to $x $row_y $wf $l 2 1 $b_y
            down_to $x $row_y $wf $l 2 0 $level3_y
            gate_to $x $row_y $wf $l 2 bottom $gate_low_y
        }
    }
    set last [expr {$x + $unit}]
    set right [expr {$last + $unit_gap}]
    dummy ${dummy_name}1 $right $row_y $wf $l 2 right
    return [list $first $last $right]
}

proc strap_resistor {name x y w l top_level bottom_level} {
    place $name rppd $x $y w $w l $l bar 0 guard 0
    set bottom [expr {$y + 0.215}]
    set top [expr {$y + 0.645 + $l}]
    set bx [expr {$x + 0.25}]
    set tx [expr {$x + $w - 0.25}]
    vline metal2 $bx $bottom_level $bottom
    via via2 $bx $bottom_level
    stack $tx $top 2 4
    vline metal4 $tx $top_level $top
    via via3 $tx $top_level
}

# A fixed seed keeps the generated cell names, and so the GDS, the same from run to run.
random seed 1
load equalizer
select top cell

# TAIL ROW
# Tails share IB on the bottom gate bars. Drains rise to level 1 (sp, np) or level 2 (sn, nn).
set tail_wf [expr {double($tail_w) / $tail_ng}]
set ntail_wf [expr {double($ntail_w) / $ntail_ng}]
set diode_wf [expr {double($diode_w) / $diode_ng}]
set x 3.5
set tail1_x $x
mos xmtail1 $x $tail_y $tail_wf $tail_l $tail_ng
up_to $x $tail_y $tail_wf $tail_l $tail_ng 0 $level1_y
down_to $x $tail_y $tail_wf $tail_l $tail_ng 1 $vss_y
gate_to $x $tail_y $tail_wf $tail_l $tail_ng bottom $ib_y
set x [expr {$x + [mos_width $tail_l $tail_ng] + 1.0}]
mos xmtail2 $x $tail_y $tail_wf $tail_l $tail_ng
up_to $x $tail_y $tail_wf $tail_l $tail_ng 0 $level2_y
down_to $x $tail_y $tail_wf $tail_l $tail_ng 1 $vss_y
gate_to $x $tail_y $tail_wf $tail_l $tail_ng bottom $ib_y
set tail2_end [expr {$x + [mos_width $tail_l $tail_ng]}]
set x [expr {$tail2_end + 1.0}]
set ntail1_x $x
mos xmntail1 $x $tail_y $ntail_wf $ntail_l $ntail_ng
up_to $x $tail_y $ntail_wf $ntail_l $ntail_ng 0 $nic_level1_y
down_to $x $tail_y $ntail_wf $ntail_l $ntail_ng 1 $vss_y
gate_to $x $tail_y $ntail_wf $ntail_l $ntail_ng bottom $ib_y
set x [expr {$x + [mos_width $ntail_l $ntail_ng] + 1.0}]
mos xmntail2 $x $tail_y $ntail_wf $ntail_l $ntail_ng
up_to $x $tail_y $ntail_wf $ntail_l $ntail_ng 0 $nic_level2_y
down_to $x $tail_y $ntail_wf $ntail_l $ntail_ng 1 $vss_y
gate_to $x $tail_y $ntail_wf $ntail_l $ntail_ng bottom $ib_y
set x [expr {$x + [mos_width $ntail_l $ntail_ng] + 1.0}]
set diode_x $x
mos xmdiode $x $tail_y $diode_wf $diode_l $diode_ng
down_to $x $tail_y $diode_wf $diode_l $diode_ng 1 $vss_y
gate_to $x $tail_y $diode_wf $diode_l $diode_ng bottom $ib_y
for {set k 0} {$k <= $diode_ng} {incr k 2} {
    set sx [stripe_x $x $diode_l $k]
    rect metal1 [expr {$sx - 0.15}] [expr {$tail_y + 0.045}] [expr {$sx + 0.15}] [expr {$tail_y + 0.6}]
}
set tail_end [expr {$x + [mos_width $diode_l $diode_ng]}]
hline metal1 $ib_y [expr {$tail1_x + 0.15}] [expr {$tail_end - 0.3}]

# INPUT PAIR, two-finger units in ABBA order with a dummy at each end
set pair_wf [expr {double($pair_w) / $pair_ng}]
set pair_units [expr {$pair_ng / 2}]
set pair_h [expr {$pair_wf + 0.74}]
set inp_y [expr {$row_y + $pair_h + 0.45}]
set outn_y [expr {$inp_y + 0.7}]
set outp_y [expr {$outn_y + $drain_pitch}]
set unit [mos_width $pair_l 2]
lassign [abba_row $pair_x $pair_wf $pair_l $pair_units xm1 xm2 $outn_y $outp_y xpd] pair_first pair_last pair_dummy1_x
set pair_end [expr {$pair_dummy1_x + $unit}]
hline metal1 $inp_y [expr {$pair_first + 0.15}] [expr {$pair_last - 0.15}]
hline metal1 $gate_low_y [expr {$pair_first + 0.15}] [expr {$pair_last - 0.15}]

# NIC PAIR
# nic1 (A) drains OUTP with its gate on OUTN, nic2 (B) the reverse.
set nic_wf [expr {double($nic_w) / $nic_ng}]
set nic_units [expr {$nic_ng / 2}]
set nic_h [expr {$nic_wf + 0.74}]
set nic_unit [mos_width $nic_l 2]
set nic_x [expr {max($nic_x, $pair_end + 2.0)}]
lassign [abba_row $nic_x $nic_wf $nic_l $nic_units xmnic1 xmnic2 $outp_y $outn_y xnd] nic_first nic_last nic_dummy1_x
set nic_top_y [expr {$row_y + $nic_h + 0.45}]
hline metal1 $nic_top_y [expr {$nic_first + 0.15}] [expr {$nic_dummy1_x + 0.3}]
stack [expr {$nic_dummy1_x + 0.3}] $nic_top_y 1 2
vline metal2 [expr {$nic_dummy1_x + 0.3}] $nic_top_y $outn_y
via via2 [expr {$nic_dummy1_x + 0.3}] $outn_y
set riser_x [expr {$nic_x + 1.0}]
hline metal1 $gate_low_y $riser_x [expr {$nic_last - 0.15}]
stack $riser_x $gate_low_y 1 4
vline metal4 $riser_x $gate_low_y $outp_y
via via3 $riser_x $outp_y

# SUBSTRATE TAP AND VSS STRAP
set rnic_x [expr {$nic_x + 2 * ($nic_units + 1) * ($nic_unit + $unit_gap) + 0.8}]
set right_x [expr {max($tail_end + 2.5, $rnic_x + $rnic_w + 2.15, [lindex $switch_x 0] + 3.65)}]
tap 0.5 0.2 [expr {$right_x + 0.35}] 0.9
hline metal3 $vss_y 0.5 [expr {$right_x + 0.15}] 0.5
foreach gx [list 1.5 [expr {$tail1_x + [mos_width $tail_l $tail_ng] + 0.5}] [expr {$tail2_end + 0.5}] \
        [expr {$ntail1_x + [mos_width $ntail_l $ntail_ng] + 0.5}] [expr {$diode_x - 0.5}] [expr {$tail_end + 0.8}]] {
    stack $gx $vss_y 1 3
}

# DRAIN STRAPS AND LOADS
hline metal3 $outn_y [expr {$pair_first}] [expr {$nic_dummy1_x + 0.3}]
hline metal3 $outp_y [expr {$pair_first}] [expr {$nic_last}]
set rd_y [expr {$outp_y + 0.7}]
set vdd_y [expr {$rd_y + 0.645 + $rd_l + 0.855}]
set array_y [expr {$vdd_y + 1.8}]
set rb_y [expr {$array_y + 2.3}]
foreach {name rx level} [list xrdn 33.0 $outn_y xrdp 37.0 $outp_y] {
    place $name rppd $rx $rd_y w $rd_w l $rd_l bar 0 guard 0
    set cx [expr {$rx + $rd_w / 2.0}]
    vline metal2 $cx $level [expr {$rd_y + 0.2}]
    via via2 $cx $level
    vline metal2 $cx [expr {$rd_y + 0.645 + $rd_l}] $vdd_y
    via via2 $cx $vdd_y
}
hline metal3 $vdd_y 30.0 42.0 0.6

# DEGENERATION AND NIC RESISTORS
strap_resistor xrs 3.7 $row_y $rs_w $rs_l $level4_y $level3_y
strap_resistor xrnic $rnic_x $row_y $rnic_w $rnic_l $level4_y $level3_y

# SOURCE STRAPS
hline metal3 $level1_y 1.2 [expr {$tail1_x + [mos_width $tail_l $tail_ng]}]
hline metal3 $level2_y 2.6 $tail2_end
hline metal3 $level4_y 1.2 [expr {$pair_last - 0.15}]
hline metal3 $level3_y 2.6 [expr {$pair_last - 0.15}]
set ntail2_x [expr {$ntail1_x + [mos_width $ntail_l $ntail_ng] + 1.0}]
hline metal3 $nic_level1_y [expr {min($np_x, $ntail1_x)}] [expr {max($np_x, $ntail1_x + [mos_width $ntail_l $ntail_ng])}]
hline metal3 $nic_level2_y [expr {min($nn_x, $ntail2_x)}] [expr {max($nn_x, $ntail2_x + [mos_width $ntail_l $ntail_ng])}]
hline metal3 $level4_y $nic_first [expr {max($np_x, $rnic_x + $rnic_w - 0.25)}]
hline metal3 $level3_y $nic_first [expr {max($nn_x, $rnic_x + 0.25)}]

# CAPACITOR ARRAY
# Rows from the bottom: bit units on sn, two rows; bit units on sp with the NIC capacitor halves,
# two rows. Every cell is one unit so the bank ratios hold.
set cells {
    {b2n sn} {b2n sn} {b2n sn} {b2n sn}
    {b1n sn} {b1n sn} {b0n sn} {np nn}
    {b1p sp} {b1p sp} {b0p sp} {nn np}
    {b2p sp} {b2p sp} {b2p sp} {b2p sp}
}
set index 0
foreach cell $cells {
    set r [expr {$index / 4}]
    set c [expr {$index % 4}]
    set cx [expr {$array_x + $c * $array_pitch}]
    set cy [expr {$array_y + $r * $array_pitch}]
    if {[lindex $cell 0] in {np nn}} {
        set size $cc_w
    } else {
        set size $unit_w
    }
    place xc_${r}_$c cap_cmim $cx $cy w $size l $size
    incr index
}
proc cell_x {c} { global array_x array_pitch; return [expr {$array_x + $c * $array_pitch}] }
proc cell_y {r} { global array_y array_pitch; return [expr {$array_y + $r * $array_pitch}] }

# Top plates joined on TopMetal1 inside each half, bottom plates of a bit on Metal5. Vias to a bottom
# plate sit under its MIM, well inside the edge, because Magic keeps Via4 0.81 um from a MIM edge.
foreach r {0 1 2 3} {
    set y [cell_y $r]
    set last [expr {$r == 0 || $r == 3 ? 3 : 2}]
    for {set c 0} {$c < $last} {incr c} {
        rect metal6 [expr {[cell_x $c] + $unit_w - 0.05}] [expr {$y + 0.3 * $unit_w}] [expr {[cell_x [expr {$c + 1}]] + 1.3}] [expr {$y + 0.8 * $unit_w}]
    }
}
foreach pair {{0 1} {2 3}} {
    set y1 [cell_y [lindex $pair 0]]
    set y2 [cell_y [lindex $pair 1]]
    foreach c {0 1 2} {
        rect metal6 [expr {[cell_x $c] + 0.3 * $unit_w}] [expr {$y1 + $unit_w - 0.05}] [expr {[cell_x $c] + 0.8 * $unit_w}] [expr {$y2 + 1.3}]
    }
}
foreach {r c1 c2} {0 0 3 1 0 1 2 0 1 3 0 3} {
    set y [cell_y $r]
    for {set c $c1} {$c < $c2} {incr c} {
        rect metal5 [expr {[cell_x $c] + $unit_w + 0.95}] [expr {$y + 0.2 * $unit_w}] [expr {[cell_x [expr {$c + 1}]] + 0.25}] [expr {$y + 0.9 * $unit_w}]
    }
}

# Top plate drops: TopMetal1 to a pad outside the array, then down to a Metal4 trunk.
proc drop {x y trunk_x} {
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal5 [expr {min($x, $trunk_x) - 0.5}] [expr {$y - 0.5}] [expr {max($x, $trunk_x) + 0.5}] [expr {$y + 0.5}]
    via via4 $trunk_x $y
}
set sp_y [expr {[cell_y 2] + $unit_w / 2.0 + 0.6}]
set sn_y [expr {[cell_y 1] + $unit_w / 2.0 + 0.6}]
rect metal6 0.2 [expr {$sp_y - 1.0}] [expr {[cell_x 0] + 1.3}] [expr {$sp_y + 1.0}]
drop 1.2 $sp_y 1.2
vline metal4 1.2 $level1_y $sp_y
via via3 1.2 $level1_y
via via3 1.2 $level4_y
rect metal6 1.6 [expr {$sn_y - 1.0}] [expr {[cell_x 0] + 1.3}] [expr {$sn_y + 1.0}]
drop 2.6 $sn_y 2.6
vline metal4 2.6 $level2_y $sn_y
via via3 2.6 $level2_y
via via3 2.6 $level3_y

# NIC capacitor: cc1 top np and bottom nn at row 2, cc2 the reverse at row 1.
set right [expr {[cell_x 3] + $cc_w - 0.6}]
rect metal6 $right [expr {$sp_y - 1.0}] [expr {$np_x + 1.0}] [expr {$sp_y + 1.0}]
drop $np_x $sp_y $np_x
vline metal4 $np_x $nic_level1_y $sp_y
via via3 $np_x $nic_level1_y
via via3 $np_x $level4_y
rect metal6 $right [expr {$sn_y - 1.0}] [expr {$nn_x + 1.0}] [expr {$sn_y + 1.0}]
drop $nn_x $sn_y $nn_x
set cc1_bottom_y [expr {[cell_y 2] + 3.0}]
set cc2_bottom_y [expr {[cell_y 1] + 3.0}]
vline metal4 $nn_x $nic_level2_y $cc1_bottom_y
via via3 $nn_x $nic_level2_y
via via3 $nn_x $level3_y
set under_x [expr {[cell_x 3] + $cc_w - 1.0}]
stack $under_x $cc1_bottom_y 3 5
hline metal3 $cc1_bottom_y $under_x $nn_x
via via3 $nn_x $cc1_bottom_y
stack $under_x $cc2_bottom_y 3 5
hline metal3 $cc2_bottom_y $under_x $np_x
via via3 $np_x $cc2_bottom_y

# BANK LINES, PULL-DOWNS AND SWITCHES
# Each bit's bottom plate leaves the array on a Metal3 line; its rhigh and its switch tap the line.
# The rhigh's top end reaches its line on Metal2. A Metal3 pad there would short every line that
# crosses the pull-downs at that height, as the bit 0 line did with Cc at 11.5 um.
set lines {b2p 3 3 5.5 b1p 2 1 4.5 b0p 2 2 6.0 b0n 1 2 6.0 b1n 1 1 4.5 b2n 0 3 5.5}
set index 0
foreach {net r c offset} $lines {
    set y [expr {[cell_y $r] + $offset}]
    set vx [expr {[cell_x $c] + $unit_w - 1.05}]
    stack $vx $y 3 5
    set line_y($net) $y
    set line_x($net) $vx
    set rx [expr {$rb_x0 + $index * $rb_pitch}]
    place xrb_$net rhigh $rx $rb_y w $rb_w l $rb_l bar 0 guard 0
    set cx [expr {$rx + $rb_w / 2.0}]
    set top [expr {$rb_y + 0.645 + $rb_l}]
    rect metal2 [expr {$cx - 0.25}] [expr {$top - 0.22}] [expr {$cx + 0.25}] [expr {$top + 0.22}]
    hline metal3 $y $vx $cx
    vline metal2 $cx $top $y
    via via2 $cx $y
    rect metal2 [expr {$cx - 0.25}] [expr {$rb_y - 0.005}] [expr {$cx + 0.25}] [expr {$rb_y + 0.435}]
    via via2 $cx [expr {$rb_y + 0.215}]
    incr index
}
set rb_bottom [expr {$rb_y + 0.215}]
hline metal3 $rb_bottom [expr {$rb_x0 + 0.25}] $right_x
via via3 $right_x $rb_bottom

set bits {0 20.5 b0p b0n 1 18.5 b1p b1n 2 20.5 b2p b2n}
foreach {bit offset pnet nnet} $bits {
    set sx [lindex $switch_x $bit]
    set sy [expr {$array_y + $offset}]
    set ng [lindex $switch_ng $bit]
    set wf [expr {double([lindex $switch_w $bit]) / $ng}]
    mos xmsw$bit $sx $sy $wf $switch_l $ng
    for {set k 0} {$k <= $ng} {incr k} {
        set px [stripe_x $sx $switch_l $k]
        set net [expr {$k % 2 == 0 ? $pnet : $nnet}]
        set from [expr {$k % 2 == 0 ? $sy + 0.37 + $wf - 0.4 : $sy + 0.77}]
        vline metal2 $px $from $line_y($net) 0.2
        hline metal3 $line_y($net) $line_x($net) $px
        via via2 $px $line_y($net)
    }
    set gy [expr {$sy + $wf + 0.59}]
    hline metal1 $gy [expr {$sx + 0.3}] [expr {$right_x + 0.45}] 0.21
    rect metal1 [expr {$sx + 0.15}] [expr {$sy + 0.045}] [expr {$sx + [mos_width $switch_l $ng] - 0.15}] [expr {$sy + 0.255}]
    set code_y($bit) $gy
}
# The switches' tap stays beside them, because a long tail row moves right_x away (LU.b, 20 um).
set tap_y [expr {$array_y + 19.5}]
set tap_x [expr {[lindex $switch_x 0] + 2.5}]
tap [expr {$tap_x - 0.3}] [expr {$tap_y - 3.0}] [expr {$tap_x + 0.3}] [expr {$tap_y + 3.0}]
stack $tap_x $tap_y 1 4
hline metal4 $tap_y $tap_x $right_x

# VSS TRUNK
vline metal4 $right_x $vss_y $tap_y
via via3 $right_x $vss_y

# PORTS
proc port_label {name layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name center $layer
}
port_label VDD metal3 31.0 $vdd_y
port_label VSS metal3 1.0 $vss_y
port_label IB metal1 [expr {$tail1_x + 1.0}] $ib_y
port_label INP metal1 [expr {$pair_first + 1.0}] $inp_y
port_label INN metal1 [expr {$pair_first + 1.0}] $gate_low_y
port_label OUTP metal3 [expr {$pair_first + 1.0}] $outp_y
port_label OUTN metal3 [expr {$pair_first + 1.0}] $outn_y
foreach bit {0 1 2} {
    port_label CODE$bit metal1 [expr {$right_x + 0.25}] $code_y($bit)
}

# INNER NET LABELS
# Each sits on the Metal4 riser of its own net, halfway along it, so that the extraction keeps the
# names that the benches probe whatever the array's size.
foreach {name x y1 y2} [list sp 1.2 $level1_y $sp_y sn 2.6 $level2_y $sn_y \
        np $np_x $nic_level1_y $sp_y nn $nn_x $nic_level2_y $cc1_bottom_y] {
    port_label $name metal4 $x [expr {($y1 + $y2) / 2.0}]
}

# OUTPUT
select top cell
gds write $env(LAYOUT_GDS)
quit -noprompt
