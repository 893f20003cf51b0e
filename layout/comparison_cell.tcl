load comparison_cell

# PROCS

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Stacked cuts get a landing pad of 0.16 um2 on each metal between them (Mn.d)
proc via {x y args} {
    foreach cut $args {
        if {$cut ne [lindex $args 0]} {
            rect metal[string index $cut end] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect $cut [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# A kit transistor with its lower left corner at x y. Its gate contacts face up or
# down, and its sources and drains leave in Metal1 on the other side. The offsets
# are those of the kit's generator with its vias turned off.
proc fet {name type w l nf x y {gates up} {joined 1}} {
    set up [expr {$gates eq "up"}]
    set params [dict merge [sg13g2::sg13_lv_${type}_defaults] [list w $w l $l nf $nf \
        topc $up botc [expr {!$up}] conn_gates $joined viasrc 0 viadrn 0 viagate 0]]
    box values $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$type $name {*}$params
    set inset [expr {$type eq "pmos" ? 0.31 : 0}]
    set lift [expr {$type eq "pmos" ? 0.13 : 0}]
    if {$up} {
        set end [expr {$y + 0.25 + $lift}]
        set pad [expr {$y + $w + 0.40 + $lift}]
    } else {
        set end [expr {$y + $w + 0.30}]
        set pad [expr {$y + 0.15}]
    }
    set ::fets($name) [list [expr {$x + 0.15 + $inset}] [expr {$l + 0.38}] $end $pad]
}

proc width {type l nf} {
    expr {$nf * ($l + 0.38) + ($type eq "pmos" ? 0.92 : 0.3)}
}

proc sd {name k} {
    lassign $::fets($name) x0 pitch
    expr {$x0 + $k * $pitch}
}

proc gate {name f} {
    lassign $::fets($name) x0 pitch
    expr {$x0 + ($f + 0.5) * $pitch}
}

# Metal1 from a source or drain to a track, and the via onto it
proc drop {name k y {cut via1}} {
    lassign $::fets($name) x0 pitch end
    set x [sd $name $k]
    vwire metal1 $x $end $y 0.26
    if {$cut ne ""} {via $x $y $cut}
}

# Metal1 from a gate contact to a track. It starts at the middle of the contact
# to keep clear of the stripes.
proc tab {name f y} {
    lassign $::fets($name) x0 pitch end pad
    set x [gate $name $f]
    rect metal1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $y
    via $x $y via1
}

proc tap {x1 x2 y {diff psd} {cont psc}} {
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# Two rppd resistors of segments in series, from the top of the left end through
# the middle to the top of the right end, with the segments joined in Metal1.
# Returns the left end and the height of the top contacts.
proc chain {name w length segments x_mid y} {
    set count [expr {2 * $segments}]
    set pitch [expr {$w + 0.48}]
    set x0 [expr {$x_mid - ($count * $pitch - 0.48) / 2 + $w / 2}]
    set l [expr {double($length) / $segments}]
    box values [expr {$x0 - $w / 2}] $y [expr {$x0 - $w / 2}] $y
    magic::gencell sg13g2::rppd $name {*}[dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l nx $count bar 0 guard 0 vias 0]]
    set top [expr {$y + $l + 0.67}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        hwire metal1 [expr {$k % 2 ? $top : $y + 0.19}] $x [expr {$x + $pitch}] 0.29
    }
    return [list $x0 $top]
}

# rppd strips in a column from x_first, stepping by step pitches, joined in Metal1
# alternately at foot and head. With foot 1 the first strip's free end is at the
# foot. Returns the heights of the foot and head contacts.
proc meander {name w l strips x_first step y foot} {
    set pitch [expr {$w + 0.48}]
    set x_last [expr {$x_first + ($strips - 1) * $step * $pitch}]
    set x0 [expr {min($x_first, $x_last) - $w / 2}]
    box values $x0 $y $x0 $y
    magic::gencell sg13g2::rppd $name {*}[dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l nx $strips bar 0 guard 0 vias 0]]
    set bottom [expr {$y + 0.19}]
    set top [expr {$y + $l + 0.67}]
    for {set k 0} {$k < $strips - 1} {incr k} {
        set x [expr {$x_first + $k * $step * $pitch}]
        hwire metal1 [expr {($k + $foot) % 2 ? $top : $bottom}] $x [expr {$x + $step * $pitch}] 0.29
    }
    return [list $bottom $top]
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

set pitch 0.55   ;# tracks in a channel
set gap 1.0      ;# devices in a row

# TRUNKS, Metal3 from bottom to top
set x_vss -15.9
set x_iinp -14.2
set x_iinn 14.2
set x_vdd 15.9
set x_vbp -16.7
set x_vbn 16.7
set x_vcmfb 0.5

# MEMORY ROW: copy, Mp and Mn in ABBA, copy, each cascode outside
set mem_w 2.8    ;# one of two fingers of Mp or Mn
set mem_l 2.7
set copy_w 2.8
set copy_l 2.7
set casc_w 4     ;# one of two fingers of kp or kn, their drain in the middle
set casc_l 0.6

set memory_width [width nmos $mem_l 4]
set copy_width [width nmos $copy_l 1]
set casc_width [width nmos $casc_l 2]
set x_copy [expr {-$memory_width / 2 - $gap - $copy_width}]
set x_casc [expr {$x_copy - $gap - $casc_width}]
fet mem nmos $mem_w $mem_l 4 [expr {-$memory_width / 2}] 0 up 0
fet cp nmos $copy_w $copy_l 1 $x_copy 0
fet cn nmos $copy_w $copy_l 1 [expr {-$x_copy - $copy_width}] 0
fet kp nmos $casc_w $casc_l 2 $x_casc 0
fet kn nmos $casc_w $casc_l 2 [expr {-$x_casc - $casc_width}] 0

# drains and sources below the row
set y_cp -0.4
set y_iinp [expr {$y_cp - $pitch}]   ;# iinp and iinn run the same length
set y_iinn [expr {$y_iinp - $pitch}]
set y_mtap [expr {$y_iinn - 0.7}]
foreach {name k} {cp 0 kp 0 kp 2 cn 1 kn 0 kn 2} {
    drop $name $k $y_cp
}
hwire metal2 $y_cp [sd kp 0] [sd cp 0]
hwire metal2 $y_cp [sd kn 2] [sd cn 1]
drop mem 0 $y_iinp
drop mem 4 $y_iinp
hwire metal2 $y_iinp $x_iinp [sd mem 4]
drop mem 2 $y_iinn
hwire metal2 $y_iinn [sd mem 0] $x_iinn
foreach {name k} {mem 1 mem 3 cp 1 cn 0} {
    drop $name $k $y_mtap ""
}
tap $x_copy [expr {-$x_copy}] $y_mtap
via [expr {$x_copy + 0.2}] $y_mtap via1
hwire metal2 $y_mtap $x_vss [expr {$x_copy + 0.2}]

# gates above the row; gp and gn run the same length between vbnc and a vss shield
set y_vbnc [expr {$casc_w + 1.0}]
set y_gn [expr {$y_vbnc + $pitch}]
set y_gp [expr {$y_gn + $pitch}]
set y_shield [expr {$y_gp + $pitch}]
set y_isw [expr {$y_shield + $pitch}]
tab kp 0 $y_vbnc
tab kn 0 $y_vbnc
hwire metal2 $y_vbnc [gate kp 0] [gate kn 0]
foreach {name f} {mem 0 mem 3 cp 0} {
    tab $name $f $y_gp
}
foreach {name f} {mem 1 mem 2 cn 0} {
    tab $name $f $y_gn
}
hwire metal2 $y_gp [gate cp 0] [gate cn 0]
hwire metal2 $y_gn [gate cp 0] [gate cn 0]
hwire metal2 $y_shield $x_vss [gate cn 0]

# SWITCHES AND DUMMIES, mirrored about the pair
set switch_w 4
set switch_l 0.6
set dummy_w [expr {$switch_w / 2.0}]

set switch_width [width nmos $switch_l 1]
set y_switch [expr {$y_isw + 0.35}]
set x_dg [expr {[gate mem 2] - 0.15}]   ;# a gn stripe lands on the gate tab of Mn
set x_s [expr {$x_dg + $switch_width + 0.6}]
set x_dd [expr {$x_s + $switch_width + 0.6}]
fet dgn nmos $dummy_w $switch_l 1 $x_dg $y_switch
fet sn nmos $switch_w $switch_l 1 $x_s $y_switch
fet ddn nmos $dummy_w $switch_l 1 $x_dd $y_switch
fet dgp nmos $dummy_w $switch_l 1 [expr {-$x_dg - $switch_width}] $y_switch
fet sp nmos $switch_w $switch_l 1 [expr {-$x_s - $switch_width}] $y_switch
fet ddp nmos $dummy_w $switch_l 1 [expr {-$x_dd - $switch_width}] $y_switch

foreach {name k} {sp 1 dgp 0 dgp 1} {
    drop $name $k $y_gp
}
foreach {name k} {sn 0 dgn 0 dgn 1} {
    drop $name $k $y_gn
}
foreach {name k} {ddp 0 ddp 1 sp 0 ddn 0 ddn 1 sn 1} {
    drop $name $k $y_isw
}
hwire metal2 $y_isw $x_iinp [sd sp 0]
hwire metal2 $y_isw [sd sn 1] $x_iinn

set y_p1 [expr {$y_switch + $switch_w + 1.0}]
set y_p1b [expr {$y_p1 + $pitch}]
tab sp 0 $y_p1
tab sn 0 $y_p1
hwire metal2 $y_p1 [gate ddp 0] [gate ddn 0]
foreach name {ddp dgp dgn ddn} {
    tab $name 0 $y_p1b
}
hwire metal2 $y_p1b [gate ddp 0] [gate ddn 0]

# CURRENT SOURCES, Jf (vbp) and Js (vcmfb) in rows, P side left and N side right
set j_w 0.68     ;# one finger
set j_l 3
set jf_fingers 11
set js_fingers 8
set j_row 4      ;# fingers in a row at most

set rows {}
foreach {net fingers} [list vbp $jf_fingers vcmfb $js_fingers] {
    set count [expr {($fingers + $j_row - 1) / $j_row}]
    for {set r 0} {$r < $count} {incr r} {
        lappend rows $net [expr {($fingers + $r) / $count}]
    }
}
set y [expr {$y_p1b + $pitch + 0.75}]
set y_jbottom $y
set r 0
foreach {net nf} $rows {
    set row_width [width pmos $j_l $nf]
    fet jp$r pmos $j_w $j_l $nf [expr {-1.0 - $row_width}] $y
    fet jn$r pmos $j_w $j_l $nf 1.0 $y
    for {set k 0} {$k <= $nf} {incr k} {
        drop jp$r $k [expr {$k % 2 ? $y - 0.2 : $y - 0.75}]
        drop jn$r $k [expr {($nf - $k) % 2 ? $y - 0.2 : $y - 0.75}]
    }
    set inner [expr {$nf - 1 + $nf % 2}]   ;# the drain nearest the middle
    hwire metal2 [expr {$y - 0.2}] $x_iinp [sd jp$r $inner]
    hwire metal2 [expr {$y - 0.2}] [sd jn$r [expr {$nf - $inner}]] $x_iinn
    hwire metal2 [expr {$y - 0.75}] [sd jp$r 0] $x_vdd
    via $x_vdd [expr {$y - 0.75}] via2
    via $x_iinp [expr {$y - 0.2}] via2
    via $x_iinn [expr {$y - 0.2}] via2
    tab jp$r 0 [expr {$y + 1.3}]
    tab jn$r 0 [expr {$y + 1.3}]
    hwire metal2 [expr {$y + 1.3}] [expr {min([gate jp$r 0], [set x_$net])}] [gate jn$r 0]
    via [set x_$net] [expr {$y + 1.3}] via2
    lappend rows_$net [expr {$y + 1.3}]
    set y [expr {$y + 2.6}]
    incr r
}
set x_jedge [expr {1.0 + [width pmos $j_l $j_row]}]
set y_jtap [expr {$y - 0.6}]
rect nwell [expr {-$x_jedge}] $y_jbottom $x_jedge [expr {$y_jtap + 0.6}]
tap [expr {0.4 - $x_jedge}] [expr {$x_jedge - 0.4}] $y_jtap nsd nsc
hwire metal1 $y_jtap [expr {$x_jedge - 0.4}] $x_vdd
via $x_vdd $y_jtap via1 via2

# SENSE RESISTORS, one chain from iinp to iinn through vcms
set res_w 0.5
set res_l 200
set res_segments 10   ;# in each resistor, even so that vcms is on top

lassign [chain rs $res_w $res_l $res_segments 0 [expr {$y_jtap + 1.5}]] x_res y_top
set x_vcms [expr {$x_res + ($res_segments - 1) * ($res_w + 0.48)}]
hwire metal2 $y_top $x_iinp $x_res
hwire metal2 $y_top [expr {-$x_res}] $x_iinn
via $x_res $y_top via1
via [expr {-$x_res}] $y_top via1
via $x_iinp $y_top via2
via $x_iinn $y_top via2
via $x_vcms $y_top via1 via2

# CMFB CAPACITOR, four plates in parallel over the current sources and resistors
set cap_side 16
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim cc {*}[dict merge [sg13g2::cap_cmim_defaults] \
    [list w $cap_side l $cap_side nx 2 ny 2]]
select cell cc
lassign [box values] x1 y1 x2 y2
move to [expr {-($x2 - $x1) / 2}] [expr {$y_jbottom - 1.0}]
select cell cc
lassign [box values] x1 y1 x2 y2
select clear
rect metal5 -1.0 $y1 1.0 $y2
rect metal6 -1.5 $y1 1.5 $y2
set x_vcz [expr {($x2 + 0.3) / 2}]   ;# the generator's TopMetal1 tab on the right column
rect metal4 [expr {$x_vss - 0.3}] [expr {$y1 + 0.7}] [expr {$x_vss + 0.3}] [expr {$y1 + 1.3}]
via $x_vss [expr {$y1 + 1.0}] via3 via4

# CMFB AMPLIFIER: pair in ABBA and tail below, mirror load above, zero resistor beside
set pair_w 6     ;# one of two fingers of M1 or M2
set pair_l 2
set tail_w 6
set tail_l 2
set load_w 2
set load_l 1
set zero_l 16

set pair_width [width nmos $pair_l 4]
set y_ota [expr {$y_top + 3.0}]
fet pair nmos $pair_w $pair_l 4 [expr {-$pair_width / 2}] $y_ota down 0
fet tail nmos $tail_w $tail_l 1 [expr {-$pair_width / 2 - $gap - [width nmos $tail_l 1]}] $y_ota down

set y_vcms [expr {$y_ota - 0.45}]
set y_vcmref [expr {$y_vcms - $pitch}]
set y_vbn [expr {$y_vcmref - $pitch}]
set y_otap [expr {$y_vbn - 0.6}]
foreach f {0 3} {
    tab pair $f $y_vcms
}
foreach f {1 2} {
    tab pair $f $y_vcmref
}
tab tail 0 $y_vbn
hwire metal2 $y_vcms [gate pair 0] [gate pair 3]
via $x_vcms $y_vcms via2
vwire metal3 $x_vcms $y_top $y_vcms
hwire metal2 $y_vcmref [gate pair 2] [expr {$x_vss + 0.6}]
hwire metal2 $y_vbn [gate tail 0] $x_vbn
tap [sd tail 0] [sd pair 4] $y_otap
hwire metal1 $y_otap $x_vss [sd tail 0]
via $x_vss $y_otap via1 via2

set y_ovss [expr {$y_ota + max($pair_w, $tail_w) + 0.65}]
set y_tail [expr {$y_ovss + $pitch}]
set y_da [expr {$y_tail + $pitch}]
set y_vcmfb [expr {$y_da + $pitch}]
set y_ovdd [expr {$y_vcmfb + $pitch}]
drop tail 1 $y_ovss
drop tail 0 $y_tail
foreach {k y} [list 0 $y_da 1 $y_tail 2 $y_vcmfb 3 $y_tail 4 $y_da] {
    drop pair $k $y
}
hwire metal2 $y_ovss [sd tail 1] $x_vss
via $x_vss $y_ovss via2
hwire metal2 $y_tail [sd tail 0] [sd pair 3]

set load_width [width pmos $load_l 2]
fet load pmos $load_w $load_l 2 [expr {-$load_width / 2}] $y_ovdd
drop load 0 $y_da
drop load 1 $y_ovdd
drop load 2 $y_vcmfb
set x_da [expr {[sd pair 0] - 0.6}]
hwire metal2 $y_da $x_da [sd pair 4]
hwire metal2 $y_ovdd [sd load 1] $x_vdd
via $x_vdd $y_ovdd via2
set y_mirror [expr {$y_ovdd + $load_w + 1.2}]
tab load 0 $y_mirror
hwire metal2 $y_mirror $x_da [gate load 0]
via $x_da $y_mirror via2
via $x_da $y_da via2
vwire metal3 $x_da $y_da $y_mirror
set y_otatap [expr {$y_mirror + 0.8}]
rect nwell [expr {$x_da - 0.8}] $y_ovdd [expr {-$x_da + 0.8}] [expr {$y_otatap + 0.6}]
tap [expr {$x_da - 0.4}] [expr {-$x_da + 0.4}] $y_otatap nsd nsc
hwire metal1 $y_otatap [expr {-$x_da + 0.4}] $x_vdd
via $x_vdd $y_otatap via1 via2

# zero resistor from vcmfb to the capacitor's top plate (vcz), both ends at tail
# height, and the top plate up to it through an island of Metal5
lassign [chain rz 0.5 [expr {$zero_l / 2.0}] 1 [expr {$x_vcz + 0.49}] [expr {$y_tail - $zero_l / 2.0 - 0.67}]]
set x_zend [expr {$x_vcz + 0.98}]
rect metal1 [expr {$x_zend - 0.13}] $y_tail [expr {$x_zend + 0.13}] $y_vcmfb
via $x_zend $y_vcmfb via1
hwire metal2 $y_vcmfb [sd pair 2] $x_zend
via $x_vcmfb $y_vcmfb via2
vwire metal3 $x_vcmfb [lindex $rows_vcmfb 0] $y_vcmfb
via $x_vcz $y_tail via1 via2

set y_island [expr {$y2 + 2.4}]
rect metal6 [expr {$x_vcz - 0.82}] [expr {$y2 - 0.5}] [expr {$x_vcz + 0.82}] [expr {$y_island + 1.0}]
rect metal5 [expr {$x_vcz - 0.5}] [expr {$y_island - 0.5}] [expr {$x_vcz + 0.5}] [expr {$y_island + 0.5}]
rect via5 [expr {$x_vcz - 0.31}] [expr {$y_island - 0.31}] [expr {$x_vcz + 0.31}] [expr {$y_island + 0.31}]
rect metal4 [expr {$x_vcz - 0.3}] [expr {$y_island - 0.3}] [expr {$x_vcz + 0.3}] [expr {$y_island + 0.3}]
via $x_vcz $y_island via3 via4
vwire metal3 $x_vcz $y_island $y_tail

# COMPARATOR, below the copy, the xp half on the left and the xn half its mirror
# image: the common-mode resistors; the summing-node devices with gates up; the
# input pair, its tail switch and its tail with gates up, over a substrate tap;
# and the latch and its logic in columns, each an nmos with gates down over a
# pmos with gates up on the same gates, so that their gate tabs meet on one
# track. Each table starts with its middle device and goes on with the right
# half, middle out: name w l fingers gates stripes. A device with a gate for
# each finger has its gates apart; a stripe - is left unwired.
set summing {
    eq 2   0.5 1 p1   {xp xn}
    da 1   0.5 1 t    {xn xp}
    sn 1   0.5 1 p1   {xn c}
    yn 1.5 0.5 1 p1bl {xn xn}
}
# a1 (gate xn) and a2 (gate xp) of four fingers each in common centroid; ks and
# the tail t in two halves. The tail's fingers are 12 um, as the schematic's: in
# fingers of 6 um the model gives it 30% less current, and the latch resolved
# later still (doc/failures.md).
set input {
    a  2  0.5  8 {xn xn xp xp xp xp xn xn} {tl da tl db tl db tl da tl}
    ks 2  0.13 1 ken {tl tk}
    lt 12 2    2 vbn {vss tk vss}
}
# columns: name, nmos and pmos (w l fingers gates stripes, or -); the nor n1 to
# n4 in the middle
set columns {
    nor {0.5 0.13 2 {tb t} {vss ken vss}} {1 0.13 2 {tb t} {ken - vdd}}
    l   {1 0.3 1 qb {da qa}}              {1 0.13 1 qb {vdd qa}}
    r1  -                                 {0.5 0.13 1 en {qa vdd}}
    r3  -                                 {0.5 0.13 1 en {vdd da}}
    o   {0.5 0.13 1 qa {vss t}}           {1 0.13 1 qa {vdd t}}
}
# and beyond them, as drawn: name, side, nmos, pmos
set ends {
    e   1  {0.5 0.13 1 rst {vss en}} {1 0.13 1 rst {vdd en}}
    i   -1 {1 0.13 1 p1 {p1bl vss}}  {2 0.13 1 p1 {p1bl vdd}}
    rep -1 {0.4 1 1 c {c vss}}       {2 1 3 c {c vdd c vdd}}
}
set mirror {xn xp xp xn da db db da qa qb qb qa t tb tb t}

proc flip {nets} {
    lmap net $nets {expr {[dict exists $::mirror $net] ? [dict get $::mirror $net] : $net}}
}

proc level {channel i} {
    expr {$::first($channel) - ($i - 1) * 0.6}
}

proc tallest {table} {
    tcl::mathfunc::max {*}[lmap {name w l nf gates stripes} $table {set w}]
}

proc device {name type w l nf x y dir gates stripes gate_channel channel} {
    fet $name $type $w $l $nf $x $y $dir [expr {[llength $gates] == 1}]
    lappend ::terminals $name $gates $gate_channel $stripes $channel
}

# A row mirrored about x = 0, its right half from hole at the least. Its devices
# stand on y, or with top 1 hang from the top of the tallest. Returns its edge.
proc row {type dir table y gap gate_channel channel {hole 0} {top 0}} {
    set height [tallest $table]
    set half [lassign $table name w l nf gates stripes]
    set x [expr {[width $type $l $nf] / 2}]
    device $name $type $w $l $nf [expr {-$x}] [expr {$top ? $y + $height - $w : $y}] \
        $dir $gates $stripes $gate_channel $channel
    set x [expr {max($x + $gap, $hole)}]
    foreach {name w l nf gates stripes} $half {
        set cell_width [width $type $l $nf]
        set y_cell [expr {$top ? $y + $height - $w : $y}]
        device ${name}_r $type $w $l $nf $x $y_cell $dir $gates $stripes $gate_channel $channel
        device ${name}_l $type $w $l $nf [expr {-$x - $cell_width}] $y_cell $dir \
            [flip [lreverse $gates]] [flip [lreverse $stripes]] $gate_channel $channel
        set x [expr {$x + $cell_width + $gap}]
    }
    expr {$x - $gap}
}

proc spec_width {type spec} {
    if {$spec eq "-"} {return 0}
    lassign $spec w l nf
    width $type $l $nf
}

# A column centred on x; its pmos hang from the top of the tallest
proc column {name n p x suffix flipped} {
    foreach type {nmos pmos} spec [list $n $p] dir {down up} channel {M3 M4} {
        if {$spec eq "-"} continue
        lassign $spec w l nf gates stripes
        if {$flipped} {
            set gates [flip [lreverse $gates]]
            set stripes [flip [lreverse $stripes]]
        }
        set y [expr {$type eq "nmos" ? $::y_latn : $::y_latp + $::tall_p - $w}]
        device ${name}_[string index $type 0]$suffix $type $w $l $nf \
            [expr {$x - [width $type $l $nf] / 2}] $y $dir $gates $stripes B $channel
    }
}

# common-mode resistors rcp and rcn side by side, xp to xn through c
set cm_w 0.5
set cm_l 170
set cm_segments 10   ;# in each resistor, even so that c is on top

set y_rhead [expr {$y_mtap - 1.2}]
set y_rc [expr {$y_rhead - double($cm_l) / $cm_segments - 0.67}]
lassign [chain rc $cm_w $cm_l $cm_segments 0 $y_rc] x_rhead
set y_ptap1 [expr {$y_rc - 1.0}]

# rows from the top; each channel's levels are 0.6 um apart
set specs(nmos) {}
set specs(pmos) {}
foreach {name n p} $columns {
    lappend specs(nmos) $n
    lappend specs(pmos) $p
}
foreach {name side n p} $ends {
    lappend specs(nmos) $n
    lappend specs(pmos) $p
}
set tall_n [tcl::mathfunc::max {*}[lmap spec $specs(nmos) {expr {$spec eq "-" ? 0 : [lindex $spec 0]}}]]
set tall_p [tcl::mathfunc::max {*}[lmap spec $specs(pmos) {expr {$spec eq "-" ? 0 : [lindex $spec 0]}}]]

set first(R) $y_rhead
set first(T) [expr {$y_ptap1 - 0.75}]
set y_sum [expr {[level T 3] - 0.95 - [tallest $summing]}]
set first(M1) [expr {$y_sum - 0.45}]
set y_input [expr {[level M1 6] - 0.95 - [tallest $input]}]
set first(M2) [expr {$y_input - 0.45}]
set y_ptap2 [level M2 5]
set first(M3) [expr {$y_ptap2 - 0.75}]
set y_latn [expr {[level M3 8] - 0.75 - $tall_n}]
set first(B) [expr {$y_latn - 0.45}]
set y_latp [expr {[level B 8] - 1.1 - $tall_p}]
set first(M4) [expr {$y_latp - 0.2}]
set y_ntap [level M4 8]

# devices. The summing row keeps its xp stripes clear of the pair's outer (xn)
# gate tabs, which reach higher in M1 than its xn stripes do.
set terminals {}
set pair_width [width nmos [lindex $input 2] [lindex $input 3]]
set x_sum [row nmos up $summing $y_sum 0.7 T M1 [expr {$pair_width / 2}]]
set x_input [row nmos up $input $y_input 0.7 M1 M2]
set edge(nmos) 0
set edge(pmos) 0
foreach {name n p} $columns {
    set wn [spec_width nmos $n]
    set wp [spec_width pmos $p]
    if {$name eq [lindex $columns 0]} {
        set x 0
        column $name $n $p 0 "" 0
    } else {
        set x [expr {max($wn ? $edge(nmos) + 0.7 + $wn / 2 : 0, $edge(pmos) + 0.3 + $wp / 2)}]
        column $name $n $p $x _r 0
        column $name $n $p [expr {-$x}] _l 1
    }
    foreach type {nmos pmos} w [list $wn $wp] {
        if {$w} {set edge($type) [expr {$x + $w / 2}]}
    }
}
foreach side {1 -1} {
    set edge(nmos,$side) $edge(nmos)
    set edge(pmos,$side) $edge(pmos)
}
foreach {name side n p} $ends {
    set wn [spec_width nmos $n]
    set wp [spec_width pmos $p]
    set x [expr {max($edge(nmos,$side) + 0.7 + $wn / 2, $edge(pmos,$side) + 0.3 + $wp / 2)}]
    set x_$name [expr {$side * $x}]
    column $name $n $p [set x_$name] "" 0
    set edge(nmos,$side) [expr {$x + $wn / 2}]
    set edge(pmos,$side) [expr {$x + $wp / 2}]
}
set x_columns [tcl::mathfunc::max $edge(nmos,-1) $edge(pmos,-1) $edge(nmos,1) $edge(pmos,1)]

# nets: levels in channels R (resistor tops), T, M1, M2, M3, B and M4, and the
# Metal3 jumpers between them. The latch's own nets take the levels next to its
# rows and jump beside its column, to keep their wiring short; the others jump
# beside the summing row, 0.8 um apart inside the xp and xn jumpers. In B, qa
# and qb run between two empty levels, since an en track beside qb alone kicked
# it up at every release and the latch leaned to qa. xp and xn run the full width in M1 between two c tracks, so that
# every jumper crosses both, and the nets of T and M1 run equally far to either
# side.
set x_xp [sd kp 1]
set x_p1 [expr {$x_vbp - 0.8}]
set x_j [expr {-$x_xp - 0.8}]
set x_da [expr {[sd l_n_r 0] - 0.45}]
set x_qa [expr {[sd l_n_r 1] + 0.5}]
foreach {net R T M1 M2 M3 B M4 jumpers} [list \
    xp   1 - 3       - - - - $x_xp \
    xn   1 - 2       - - - - [expr {-$x_xp}] \
    c    1 - {1 4}   - 2 8 7 0 \
    p1   - 2 -       - - 2 - $x_p1 \
    p1bl - 1 -       - 3 - 6 [expr {2.4 - $x_j}] \
    t    - 3 -       - 6 2 3 $x_j \
    tb   - 3 -       - 6 7 3 [expr {-$x_j}] \
    ken  - - 5       - 5 - 4 [expr {$x_j - 2.4}] \
    vbn  - - 6       - - - - $x_vbn \
    tk   - - -       1 - - - {} \
    da   - - -       2 7 - 2 $x_da \
    tl   - - -       3 - - - {} \
    db   - - -       4 7 - 2 [expr {-$x_da}] \
    vss  - - -       5 1 - - $x_vss \
    qa   - - -       - 8 4 1 $x_qa \
    qb   - - -       - 8 5 1 [expr {-$x_qa}] \
    en   - - -       - 4 1 5 $x_e \
    rst  - - -       - - 7 - {} \
    vdd  - - -       - - - 8 $x_vdd] {
    set route($net) [dict create R $R T $T M1 $M1 M2 $M2 M3 $M3 B $B M4 $M4 jumpers $jumpers]
}
set span(xp,R) [list $x_rhead]
set span(xn,R) [list [expr {-$x_rhead}]]
set span(c,R) 0
set span(xp,M1) [list [expr {-$x_xp}]]
set span(xn,M1) [list $x_xp]
set span(c,M1) [list $x_xp [expr {-$x_xp}]]
drop kp 1 $y_rhead
drop kn 1 $y_rhead
via $x_rhead $y_rhead via1
via [expr {-$x_rhead}] $y_rhead via1
via 0 $y_rhead via1

foreach {name gates gate_channel stripes channel} $terminals {
    set f 0
    foreach net $gates {
        tab $name $f [level $gate_channel [lindex [dict get $route($net) $gate_channel] 0]]
        lappend span($net,$gate_channel) [gate $name $f]
        incr f
    }
    set k 0
    foreach net $stripes {
        if {$net ne "-"} {
            drop $name $k [level $channel [lindex [dict get $route($net) $channel] 0]]
            lappend span($net,$channel) [sd $name $k]
        }
        incr k
    }
}

# tracks, and the jumpers between channels
proc xs {net channel} {
    set xs [dict get $::route($net) jumpers]
    if {[info exists ::span($net,$channel)]} {
        lappend xs {*}$::span($net,$channel)
    }
    return $xs
}
foreach net [array names route] {
    set jumpers [dict get $route($net) jumpers]
    set used {}
    foreach channel {R T M1 M2 M3 B M4} {
        set levels [dict get $route($net) $channel]
        if {$levels eq "-"} continue
        set xs [xs $net $channel]
        if {[dict exists $mirror $net]} {
            lappend xs {*}[lmap x [xs [dict get $mirror $net] $channel] {expr {-$x}}]
        } elseif {($channel in {R T M1} && $net ni {vss vdd})} {
            lappend xs {*}[lmap x $xs {expr {-$x}}]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        foreach i $levels {
            set y [level $channel $i]
            lappend used $y
            if {$x2 - $x1 < 0.2} {
                rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
            } else {
                hwire metal2 $y $x1 $x2
            }
            foreach x $jumpers {
                via $x $y via2
            }
        }
    }
    if {[llength $used] > 1 && $net ni {vss vdd vbn}} {
        foreach x $jumpers {
            vwire metal3 $x [tcl::mathfunc::min {*}$used] [tcl::mathfunc::max {*}$used]
        }
    }
}
# p1 from the memory cell's switches
hwire metal2 $y_p1 $x_p1 [gate ddp 0]
via $x_p1 $y_p1 via2
vwire metal3 $x_p1 $y_p1 [level T 2]

# taps: substrate above the summing row and below the input row, well tap below
# the pmos
tap [expr {-$x_sum}] $x_sum $y_ptap1
hwire metal1 $y_ptap1 [expr {-$x_sum}] $x_vss
via $x_vss $y_ptap1 via1 via2
set x_ptap2 [expr {max($x_input, $x_columns)}]
tap [expr {-$x_ptap2}] $x_ptap2 $y_ptap2
set x_well [expr {$x_columns + 0.3}]
rect nwell [expr {-$x_well}] [expr {$y_ntap - 0.6}] $x_well [expr {$y_latp + $tall_p + 0.68}]
tap [expr {0.3 - $x_well}] [expr {$x_well - 0.3}] $y_ntap nsd nsc

# SUPPLY, BIAS AND INPUT TRUNKS
vwire metal3 $x_vss [level M3 1] $y_ovss
vwire metal3 $x_vdd $y_ntap $y_otatap
vwire metal3 $x_vbp [lindex $rows_vbp 0] [lindex $rows_vbp end]
vwire metal3 $x_vbn [level M1 6] $y_vbn
vwire metal3 $x_iinp $y_iinp $y_top
vwire metal3 $x_iinn $y_iinn $y_top
via $x_vbn $y_vbn via2
foreach y [list $y_mtap $y_shield] {
    via $x_vss $y via2
}
foreach y [list $y_iinp $y_isw] {
    via $x_iinp $y via2
}
foreach y [list $y_iinn $y_isw] {
    via $x_iinn $y via2
}

# PORTS
pin vdd metal3 $x_vdd $y_jtap
pin vss metal3 $x_vss $y_mtap
pin iinp metal3 $x_iinp $y_iinp
pin iinn metal3 $x_iinn $y_iinn
pin p1 metal2 0 $y_p1
pin p1b metal2 0 $y_p1b
pin vbp metal3 $x_vbp [lindex $rows_vbp 0]
pin vbn metal3 $x_vbn $y_vbn
pin vcmref metal2 [expr {$x_vss + 1.0}] $y_vcmref
pin vbnc metal2 0 $y_vbnc
pin gp metal2 0 $y_gp
pin gn metal2 0 $y_gn
pin xp metal3 $x_xp [level T 1]
pin xn metal3 [expr {-$x_xp}] [level T 1]
pin t metal2 $x_j [level B [dict get $route(t) B]]
pin rst metal2 $x_e [level B [dict get $route(rst) B]]

# WRITE
select top cell
file mkdir build/layout
gds write build/layout/comparison_cell.gds
quit -noprompt
