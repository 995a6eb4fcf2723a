set top ptat_ref
set gds_file $top.gds
file delete -force $gds_file $top.tmp.gds

drc off
snap internal
units microns

# drawing helpers, all values in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal "from" up to metal "to", pads first so that the cuts stay on top
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        square m$level $x $y 0.2
    }
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.1
    }
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# device cells

set device_params {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0}

proc make_device {cell generator params} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$params
    select cell scratch
    set def [instance list celldef scratch]
    delete
    cellname rename $def $cell
}

proc place {name cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

cellname rename (UNNAMED) ${top}_draw
load ${top}_draw

# terminal offsets from the cell origin (drains, sources, strip bottom, gate strip top)
# magic takes w per finger, so a w=10u ng=2 unit is drawn as w 5 nf 2
set kinds {
    nunit  sg13_hv_nmos {w 5 l 2 nf 2}    {-2.38 2.38} {0}    -2.525 2.705
    punit  sg13_hv_pmos {w 1 l 4 nf 1}    {-2.19}      {2.19} -0.525 0.705
    n1     sg13_hv_nmos {w 1 l 0.5 nf 1}  {-0.44}      {0.44} -0.525 0.705
    n05    sg13_hv_nmos {w 0.5 l 0.5 nf 1} {-0.44}     {0.44} -0.275 0.455
    nkick  sg13_hv_nmos {w 0.5 l 10 nf 1} {-5.19}      {5.19} -0.275 0.455
    nshort sg13_hv_nmos {w 1 l 1 nf 1}    {-0.69}      {0.69} -0.525 0.705
    p1     sg13_hv_pmos {w 1 l 0.5 nf 1}  {-0.44}      {0.44} -0.525 0.705
    p05    sg13_hv_pmos {w 0.5 l 0.5 nf 1} {-0.44}     {0.44} -0.275 0.455
    p2     sg13_hv_pmos {w 2 l 0.5 nf 1}  {-0.44}      {0.44} -1.025 1.205
}
foreach {kind generator params drains sources bottom gate_top} $kinds {
    make_device $kind $generator [concat $params $device_params]
    set pins($kind) [list $drains $sources $bottom $gate_top]
}
make_device rppd_piece rppd {w 1 l 28 guard 0 bar 0 doports 0}
make_device rhigh_piece rhigh {w 1 l 6.5 guard 0 bar 0 doports 0}
make_device sense_cap cap_cmim {w 12.5 l 12.5 doports 0}

# channel router: every terminal drops an m1 leg to its net's m3 track

set pitch 0.7
set leg 0.26

proc channel {name y0 nets} {
    global track pitch
    set i 0
    foreach net $nets {
        set track($name,$net) [expr {$y0 + $i * $pitch}]
        incr i
    }
    return [expr {$y0 + ($i - 1) * $pitch}]
}

proc drop {channel net x y} {
    global track leg span
    set ty $track($channel,$net)
    vwire m1 $x $y $ty $leg
    stack $x $ty 1 3
    lappend span($channel,$net) $x
}

proc device {name kind x y drain gate source sd_channel gate_channel} {
    global pins
    lassign $pins($kind) drains sources bottom gate_top
    place $name $kind $x $y
    foreach dx $drains {drop $sd_channel $drain [expr {$x + $dx}] [expr {$y + $bottom}]}
    foreach dx $sources {drop $sd_channel $source [expr {$x + $dx}] [expr {$y + $bottom}]}
    if {$gate_channel ne ""} {
        drop $gate_channel $gate $x [expr {$y + $gate_top}]
    }
}

# dummy: gate strip joined to its drain strip on m1
proc dummy {name kind x y net sd_channel} {
    global pins
    lassign $pins($kind) drains sources bottom gate_top
    set dx [lindex $drains 0]
    device $name $kind $x $y $net $net $net $sd_channel ""
    rect m1 [expr {$x + $dx - 0.13}] [expr {$y + $gate_top - 0.5}] [expr {$x + $dx + 0.13}] [expr {$y + $gate_top}]
}

# substrate and well ties

proc ptap {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect hvpsc [expr {$x1 + 0.15}] [expr {$yc - 0.17}] [expr {$x2 - 0.15}] [expr {$yc + 0.17}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect hvpsc [expr {$xc - 0.17}] [expr {$y1 + 0.15}] [expr {$xc + 0.17}] [expr {$y2 - 0.15}]
    }
}

proc ntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect hvnsc [expr {$x1 + 0.3}] [expr {$yc - 0.2}] [expr {$x2 - 0.3}] [expr {$yc + 0.2}]
}

# floorplan

set ring_lo 0.5
set ring_w 0.64
set ring_c [expr {$ring_lo + $ring_w / 2.0}]
set right_ring 97.5
set riser_x0 2.0
set riser_pitch 0.8
set left_tie 11.0
set right_tie 41.6
set columns {15.4 21.0 26.6 32.2 37.8}
set res_x0 46.0
set cap_x 89.35

set riser_nets {VDD pbias nbias sense_gate sense en_n EN ok_n BIAS_OK IBIAS_EA}
set i 0
foreach net $riser_nets {
    set riser($net) [expr {$riser_x0 + $i * $riser_pitch}]
    incr i
}
set riser(degen) 43.4
set riser(sense_source) 44.2

# logic nmos row
set top_track [channel lsd 2.2 {VSS en_n nbias sense_gate sense kick pbias schmitt_n ok_n VDD BIAS_OK}]
set y_logic [expr {$top_track + 1.6}]
set top_track [channel lg [expr {$y_logic + 1.5}] {EN en_n ok_n sense}]

set x 15.4
foreach {name kind drain gate source width} {
    xnen n1 en_n EN VSS 1.18
    xsn n1 nbias en_n VSS 1.18
    xsg n1 sense_gate en_n VSS 1.18
    xss n1 sense en_n VSS 1.18
    xk2 nshort kick EN VSS 1.68
    xk1 nkick pbias ok_n kick 10.68
    xst4 n1 schmitt_n sense VSS 1.18
    xst3 n1 ok_n sense schmitt_n 1.18
    xst6 n05 schmitt_n ok_n VDD 1.18
    xno n1 BIAS_OK ok_n VSS 1.18
} {
    if {$name ne "xnen"} {set x [expr {$x + $width / 2.0}]}
    device $name $kind $x $y_logic $drain $gate $source lsd lg
    set x [expr {$x + $width / 2.0 + 1.4}]
}

# nmos array: xm1 in the middle of eight xm2 units, detector units on top, dummies at both ends
set rows {
    {VSS degen pbias}             {xm2a xm2b xm2c}   {pbias pbias pbias}           {degen degen degen}        nbias
    {VSS degen pbias nbias}       {xm2d xm1 xm2e}    {pbias nbias pbias}           {degen VSS degen}          nbias
    {VSS degen pbias}             {xm2f xm2g xm2h}   {pbias pbias pbias}           {degen degen degen}        nbias
    {VSS sense_source sense sense_gate} {xmdb1 xmda xmdb2} {sense sense_gate sense} {sense_source VSS sense_source} sense_gate
}
set y_next [expr {$top_track + 0.8}]
set r 0
foreach {sd_nets names drains sources gate} $rows {
    set top_track [channel r${r}sd $y_next $sd_nets]
    set y_row [expr {$top_track + 3.6}]
    set top_track [channel r${r}g [expr {$y_row + 3.5}] [list $gate]]
    dummy dn${r}l nunit [lindex $columns 0] $y_row VSS r${r}sd
    dummy dn${r}r nunit [lindex $columns 4] $y_row VSS r${r}sd
    foreach name $names drain $drains source $sources x [lrange $columns 1 3] {
        device $name nunit $x $y_row $drain $gate $source r${r}sd r${r}g
    }
    set y_next [expr {$top_track + 0.8}]
    incr r
}
set nmos_top $top_track

# resistor array: slots of two rppd pieces in series, rhigh under the second piece
set chain_d 15.6
set chain_l 16.3
set chain_vss 17.0
set rp_half 14.61
set rh_half 3.86
set rp_head 14.24
set rh_head 3.49
set y_rhigh 21.7
set y_rppd [expr {$y_rhigh + $rh_half + 0.6 + $rp_half}]
set extblock {}
set nsd {}

proc res_piece {name cell x y half_length} {
    global extblock nsd
    place $name $cell $x $y
    set box [list [expr {$x - 0.68}] [expr {$y - $half_length}] [expr {$x + 0.68}] [expr {$y + $half_length}]]
    lappend extblock $box
    if {$cell eq "rhigh_piece"} {lappend nsd $box}
}

set slots {dummy xrd1 xr1 xrd2 xr2 xrd3 xr3 xrd4 dummy}
for {set s 0} {$s < 9} {incr s} {
    set xa [expr {$res_x0 + 4 * $s}]
    set xb [expr {$xa + 2}]
    set name [lindex $slots $s]
    if {$name eq "dummy"} {set name xrdum$s}
    res_piece ${name}pa rppd_piece $xa $y_rppd $rp_half
    res_piece ${name}pb rppd_piece $xb $y_rppd $rp_half
    res_piece ${name}h rhigh_piece $xb $y_rhigh $rh_half
    set slot_xa($s) $xa
    set slot_xb($s) $xb

    # top of a to top of b, bottom of b to top of rhigh
    hwire m1 $xa $xb [expr {$y_rppd + $rp_head}] 0.29
    vwire m1 $xb [expr {$y_rppd - $rp_head}] [expr {$y_rhigh + $rh_head}] 0.3
}
set res_bottom [expr {$y_rppd - $rp_head}]
set rh_bottom [expr {$y_rhigh - $rh_head}]
set res_top [expr {$y_rppd + $rp_half}]

# dummies: every terminal on vss
foreach s {0 8} {
    vwire m2 $slot_xa($s) $res_bottom [expr {$y_rppd + $rp_head}] 0.3
    vwire m2 $slot_xb($s) $rh_bottom [expr {$y_rppd + $rp_head}] 0.3
}

# chains: rhigh of one slot to rppd of the slot two places on
foreach {from to track_y} [list 1 3 $chain_d 3 5 $chain_d 5 7 $chain_d 2 4 $chain_l 4 6 $chain_l] {
    vwire m2 $slot_xb($from) $rh_bottom $track_y 0.3
    stack $slot_xb($from) $track_y 2 3
    hwire m3 $slot_xb($from) $slot_xa($to) $track_y 0.3
    stack $slot_xa($to) $track_y 2 3
    vwire m2 $slot_xa($to) $track_y $res_bottom 0.3
}

# chain ends and dummies on the vss track
foreach s {0 6 7 8} {
    vwire m2 $slot_xb($s) $rh_bottom $chain_vss 0.3
    stack $slot_xb($s) $chain_vss 2 3
}
set rtie_c [expr {$right_tie + $ring_w / 2.0}]
hwire m3 $rtie_c $slot_xb(8) $chain_vss 0.3
stack $rtie_c $chain_vss 1 3

# chain inputs
hwire m3 $riser(sense_source) $slot_xa(1) $res_bottom 0.3
stack $slot_xa(1) $res_bottom 2 3
set degen_y $track(r1sd,degen)
hwire m3 $riser(degen) $slot_xa(2) $degen_y 0.3
stack $slot_xa(2) $degen_y 2 3
vwire m2 $slot_xa(2) $degen_y $res_bottom 0.3
lappend riser_points(degen) $degen_y
lappend riser_points(sense_source) $res_bottom

# vss tie between the lower part and the n-well
set lower_top [expr {max($nmos_top, $res_top) + 1.5}]
set htie_lo $lower_top
set htie_hi [expr {$htie_lo + $ring_w}]

# pmos mirror, two interdigitated rows with dummies at the ends
set nwell_lo [expr {$htie_hi + 1.3}]
set ntie_lo [expr {$nwell_lo + 0.8}]
set ntie_hi [expr {$ntie_lo + 1.0}]
set ptie_x1 13.0
set ptie_x2 74.0

set pmos_rows {
    {VDD pbias nbias IBIAS_EA sense_gate sense}
    {xpdb1 xp2a xp1a xpeaa - xpeab xp1b xp2b xpda1}
    {sense nbias pbias IBIAS_EA - IBIAS_EA pbias nbias sense_gate}
    {VDD pbias nbias IBIAS_EA IBIAS_PG sense_gate sense}
    {xpda2 xp1c xp2c xpeac xppg xpead xp2d xp1d xpdb2}
    {sense_gate pbias nbias IBIAS_EA IBIAS_PG IBIAS_EA nbias pbias sense}
}
set y_next [expr {$ntie_hi + 0.9}]
set r 0
foreach {sd_nets names drains} $pmos_rows {
    set top_track [channel p${r}sd $y_next $sd_nets]
    set y_row [expr {$top_track + 1.6}]
    set top_track [channel p${r}g [expr {$y_row + 1.5}] {pbias}]
    set x 15.5
    dummy dp${r}l punit $x $y_row VDD p${r}sd
    foreach name $names drain $drains {
        set x [expr {$x + 5.4}]
        if {$name eq "-"} {
            dummy dp${r}c punit $x $y_row VDD p${r}sd
        } else {
            device $name punit $x $y_row $drain pbias VDD p${r}sd p${r}g
        }
    }
    dummy dp${r}r punit [expr {$x + 5.4}] $y_row VDD p${r}sd
    set y_next [expr {$top_track + 0.8}]
    incr r
}

# logic pmos row
set top_track [channel qsd $y_next {VDD en_n pbias schmitt_p ok_n VSS BIAS_OK}]
set y_logic_p [expr {$top_track + 2.1}]
set top_track [channel qg [expr {$y_logic_p + 2.0}] {EN sense ok_n}]
set x 15.0
foreach {name kind drain gate source} {
    xpen p1 en_n EN VDD
    xsp p1 pbias EN VDD
    xst1 p1 schmitt_p sense VDD
    xst2 p1 ok_n sense schmitt_p
    xst5 p05 schmitt_p ok_n VSS
    xpo p2 BIAS_OK ok_n VDD
} {
    device $name $kind $x $y_logic_p $drain $gate $source qsd qg
    set x [expr {$x + 2.6}]
}

set ntie2_lo [expr {$top_track + 1.0}]
set ntie2_hi [expr {$ntie2_lo + 1.0}]
set nwell_hi [expr {$ntie2_hi + 0.8}]
set top_ring [expr {$nwell_hi + 1.3}]

rect nwell 12.2 $nwell_lo 74.8 $nwell_hi
ntap $ptie_x1 $ntie_lo $ptie_x2 $ntie_hi
ntap $ptie_x1 $ntie2_lo $ptie_x2 $ntie2_hi
foreach y [list [expr {($ntie_lo + $ntie_hi) / 2.0}] [expr {($ntie2_lo + $ntie2_hi) / 2.0}]] {
    hwire m1 $riser(VDD) [expr {$ptie_x1 + 0.5}] $y 0.4
    stack $riser(VDD) $y 1 4
    lappend riser_points(VDD) $y
}

# substrate ties: outer ring, a strip under the n-well, strips beside the nmos array
ptap $ring_lo $ring_lo [expr {$right_ring + $ring_w}] [expr {$ring_lo + $ring_w}]
ptap $ring_lo $top_ring [expr {$right_ring + $ring_w}] [expr {$top_ring + $ring_w}]
ptap $ring_lo $ring_lo [expr {$ring_lo + $ring_w}] [expr {$top_ring + $ring_w}]
ptap $right_ring $ring_lo [expr {$right_ring + $ring_w}] [expr {$top_ring + $ring_w}]
ptap $ring_lo $htie_lo [expr {$right_ring + $ring_w}] $htie_hi
ptap $left_tie $ring_lo [expr {$left_tie + $ring_w}] $htie_hi
ptap $right_tie 15.0 [expr {$right_tie + $ring_w}] $htie_hi

# sense capacitor: bottom plate on the ring, top plate through topvia1 to metal4
set cap_y [expr {$ring_lo - 0.2 + 6.85}]
place xcs sense_cap $cap_x $cap_y
foreach dx {-4.0 0.0 4.0} {
    stack [expr {$cap_x + $dx}] $ring_c 1 5
}
set island_x 81.0
rect m5 [expr {$island_x - 0.35}] [expr {$cap_y - 0.35}] [expr {$island_x + 0.35}] [expr {$cap_y + 0.35}]
rect m6 [expr {$island_x - 0.82}] [expr {$cap_y - 0.82}] [expr {$cap_x - 5.5}] [expr {$cap_y + 0.82}]
square via5 $island_x $cap_y 0.31
stack $island_x $cap_y 4 5
vwire m4 $island_x $cap_y $track(lg,sense) 0.3
stack $island_x $track(lg,sense) 3 4
lappend span(lg,sense) $island_x

# tracks, risers and vss drops

foreach key [array names span] {
    lassign [split $key ,] channel net
    set y $track($key)
    set xs $span($key)
    if {$net eq "VSS"} {
        lappend xs $ring_c
        stack $ring_c $y 1 3
    } elseif {[info exists riser($net)]} {
        lappend xs $riser($net)
        stack $riser($net) $y 3 4
        lappend riser_points($net) $y
    }
    set xs [lsort -real $xs]
    if {[lindex $xs end] > [lindex $xs 0]} {
        hwire m3 [lindex $xs 0] [lindex $xs end] $y 0.3
    }
}
foreach net [array names riser_points] {
    set ys [lsort -real $riser_points($net)]
    if {[llength $ys] > 1} {
        vwire m4 $riser($net) [lindex $ys 0] [lindex $ys end] 0.3
    }
}
foreach net {degen sense_source} {
    stack $riser($net) [lindex $riser_points($net) 0] 3 4
}

# ports
port_label VDD m1 [expr {$ptie_x1 + 2.0}] [expr {($ntie_lo + $ntie_hi) / 2.0}]
port_label VSS m1 [expr {$ring_lo + 5.0}] $ring_c
port_label EN m4 $riser(EN) [lindex [lsort -real $riser_points(EN)] 0]
port_label IBIAS_EA m4 $riser(IBIAS_EA) [lindex [lsort -real $riser_points(IBIAS_EA)] 0]
port_label BIAS_OK m4 $riser(BIAS_OK) [lindex [lsort -real $riser_points(BIAS_OK)] 0]
set pg_x [lindex [lsort -real $span(p1sd,IBIAS_PG)] 0]
port_label IBIAS_PG m3 $pg_x $track(p1sd,IBIAS_PG)

# flatten, so that implants and thick oxide are generated over the whole block
select top cell
flatten $top
load $top
select top cell
gds write $top.tmp.gds

# magic writes rppd and rhigh without extblock (111/0) and rhigh without nsd (7/0), so both
# are appended to the top structure of the written file, each as the pSD box of its resistor

proc gds_real8 {bytes} {
    binary scan $bytes cu first
    binary scan [string range $bytes 1 end] H14 hex
    scan $hex %lx mantissa
    set sign [expr {($first & 0x80) ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

proc gds_boundary {layer datatype x1 y1 x2 y2} {
    set record [binary format Scc 4 8 0]
    append record [binary format SccS 6 13 2 $layer]
    append record [binary format SccS 6 14 2 $datatype]
    append record [binary format Scc 44 16 3]
    append record [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    append record [binary format Scc 4 17 0]
    return $record
}

proc gds_add_layers {in_file out_file cell shapes} {
    set handle [open $in_file rb]
    set data [read $handle]
    close $handle
    set offset 0
    set size [string length $data]
    set scale 0
    set in_cell 0
    set insert -1
    while {$offset < $size} {
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4} {error "gds: bad record at $offset"}
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        if {$type == 3} {
            set meters [gds_real8 [string range $body 8 15]]
            set scale [expr {1e-6 / $meters}]
        } elseif {$type == 6} {
            set in_cell [expr {[string trimright $body "\0"] eq $cell}]
        } elseif {$type == 7 && $in_cell} {
            set insert $offset
            break
        }
        incr offset $length
    }
    if {$insert < 0 || $scale == 0} {error "gds: structure $cell not found in $in_file"}
    set extra ""
    foreach {layer datatype box} $shapes {
        lassign $box x1 y1 x2 y2
        set coords {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend coords [expr {round($value * $scale)}]
        }
        append extra [gds_boundary $layer $datatype {*}$coords]
    }
    set handle [open $out_file wb]
    puts -nonewline $handle [string range $data 0 [expr {$insert - 1}]]
    puts -nonewline $handle $extra
    puts -nonewline $handle [string range $data $insert end]
    close $handle
}

set shapes {}
foreach box $extblock {lappend shapes 111 0 $box}
foreach box $nsd {lappend shapes 7 0 $box}
gds_add_layers $top.tmp.gds $gds_file $top $shapes
file delete $top.tmp.gds
quit -noprompt
