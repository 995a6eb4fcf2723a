file delete -force ota_p.gds

proc snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# cut centred on x y, with its upper metal as a 0.3 um pad
proc cut {layer upper x y} {
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack between metal levels, intermediate pads long enough for minimum area
proc stack {x y from to {dir h}} {
    set cuts {1 via1 2 via2 3 via3}
    if {$dir eq "h"} {set dx 0.26; set dy 0.15} else {set dx 0.15; set dy 0.26}
    for {set level $from} {$level < $to} {incr level} {
        set upper m[expr {$level + 1}]
        if {$level + 1 < $to} {
            rect $upper [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        }
        cut [dict get $cuts $level] $upper $x $y
    }
}

# p or n substrate tap strip, one contact line down its middle
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff hvpsd; set cont hvpsc} else {set diff hvnsd; set cont hvnsc}
    rect $diff $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        rect $cont [expr {$x1 + 0.3}] [expr {$ym - 0.08}] [expr {$x2 - 0.3}] [expr {$ym + 0.08}]
        rect m1 [expr {$x1 + 0.24}] [expr {$ym - 0.14}] [expr {$x2 - 0.24}] [expr {$ym + 0.14}]
    } else {
        rect $cont [expr {$xm - 0.08}] [expr {$y1 + 0.3}] [expr {$xm + 0.08}] [expr {$y2 - 0.3}]
        rect m1 [expr {$xm - 0.14}] [expr {$y1 + 0.24}] [expr {$xm + 0.14}] [expr {$y2 - 0.24}]
    }
}

# metal3 tracks, one per net and row, painted last over the span of their vias
array set track_y {}
array set track_x {}

proc tracks {row args} {
    global track_y
    foreach {net y} $args {
        set track_y($row,$net) $y
    }
}

proc touch {row net x} {
    global track_y track_x
    if {![info exists track_y($row,$net)]} {
        error "no track for $net in row $row"
    }
    lappend track_x($row,$net) $x
    return $track_y($row,$net)
}

# one transistor unit, nf 1, centred on cx cy, terminals dropped on the row's tracks
proc device {name type w l cx cy row d g s {botc 1}} {
    if {$type eq "p"} {
        set cell sg13g2::sg13_hv_pmos
        set hx [expr {$l / 2.0 + 0.96}]
        set below [expr {$w / 2.0 + 0.62}]
        set above $below
    } else {
        set cell sg13g2::sg13_hv_nmos
        set hx [expr {$l / 2.0 + 0.34}]
        set below [expr {$w / 2.0 + ($botc ? 0.37 : 0.18)}]
        set above [expr {$w / 2.0 + 0.37}]
    }
    set x0 [snap [expr {$cx - $hx}]]
    set y0 [snap [expr {$cy - $below}]]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell $cell $name w $w l $l nf 1 m 1 guard 0 topc 1 botc $botc
    select cell $name
    set want [list [expr {$cx - $hx}] [expr {$cy - $below}] [expr {$cx + $hx}] [expr {$cy + $above}]]
    foreach got [box values] expect $want {
        if {abs($got - $expect) > 0.003} {
            error "$name placed at [box values], expected $want"
        }
    }
    select clear

    set reach [expr {$w / 2.0 - 0.03}]
    set column [expr {$l / 2.0 + 0.19}]
    foreach net [list $d $s] x [list [expr {$cx - $column}] [expr {$cx + $column}]] {
        set y [touch $row $net $x]
        if {$y + 0.15 > $cy + $reach} {
            error "$name: $net track above the diffusion"
        }
        if {$y - 0.15 < $cy - $reach} {
            if {$botc} {error "$name: $net track below the diffusion"}
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$cy - $reach + 0.1}]
        }
        cut via2 m3 $x $y
    }

    # gate column from the nearer poly contact to the track, at least 0.8 um long for the metal2 area rule
    set y [touch $row $g $cx]
    set half [expr {$l >= 0.6 ? 0.15 : 0.1}]
    set top [expr {$cy + $w / 2.0 + 0.22}]
    set bottom [expr {$cy - $w / 2.0 - 0.22}]
    if {$y >= $cy || !$botc} {
        set lo [expr {min($y, $top) - 0.15}]
        set hi [expr {max($y, $top) + 0.15}]
        if {$hi - $lo < 0.8} {set hi [expr {$lo + 0.8}]}
    } else {
        set lo [expr {min($y, $bottom) - 0.15}]
        set hi [expr {max($y, $bottom) + 0.15}]
        if {$hi - $lo < 0.8} {set lo [expr {$hi - 0.8}]}
    }
    rect m2 [expr {$cx - $half}] $lo [expr {$cx + $half}] $hi
    cut via2 m3 $cx $y
}

# vertical metal4 trunk with a via3 on each listed track
proc trunk {net x rows {extra {}}} {
    set ys $extra
    foreach row $rows {
        set y [touch $row $net $x]
        cut via3 m4 $x $y
        lappend ys $y
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    rect m4 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
}

# a row of units at a fixed pitch, each unit's drain, gate and source from the nets table
proc unit_row {prefix type w l y row x0 pitch order nets} {
    set i 0
    foreach unit $order {
        device ${prefix}_$i $type $w $l [expr {$x0 + $i * $pitch}] $y $row {*}[dict get $nets $unit]
        incr i
    }
}

proc paint_tracks {} {
    global track_y track_x
    set spans {}
    foreach key [array names track_x] {
        set xs $track_x($key)
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$hi - $lo < 0.6} {
            set mid [expr {($lo + $hi) / 2.0}]
            set lo [expr {$mid - 0.3}]
            set hi [expr {$mid + 0.3}]
        }
        set y $track_y($key)
        foreach other $spans {
            lassign $other okey oy olo ohi
            if {abs($oy - $y) < 0.51 && $lo < $ohi + 0.3 && $olo < $hi + 0.3} {
                error "tracks $key and $okey collide"
            }
        }
        lappend spans [list $key $y $lo $hi]
        rect m3 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

if {[catch {

    load ota_p -force

    # nmos loads and mirrors, ratio 2 by unit count
    set yn 8.0
    tracks n VSS 5.3 nleft 6.65 nright 8.0 pgate 9.35 OUT 10.7
    unit_row n n 6 12 $yn n [expr {-3.5 * 13.18}] 13.18 {D T3 T4 T3 T6 T5 T6 D} {
        D  {VSS VSS VSS}
        T3 {pgate nleft VSS}
        T4 {nleft nleft VSS}
        T5 {nright nright VSS}
        T6 {OUT nright VSS}
    }

    # input pair, common centroid over two rows
    # the pair has its own well on tail, so its dummies are tied to tail. A dummy
    # at VDD would forward-bias its p+ into that well.
    foreach row {ip1 ip2} y {24.12 33.16} order {{D A B B A D} {D B A A B D}} {
        tracks $row tail [expr {$y - 2.4}] nleft [expr {$y - 1.2}] INN $y \
            INP [expr {$y + 1.2}] nright [expr {$y + 2.4}]
        unit_row $row p 7.5 2 $y $row [expr {-2.5 * 3.18}] 3.18 $order {
            D {tail tail tail}
            A {nleft INN tail}
            B {nright INP tail}
        }
    }

    # bias mirror and its enable switch
    # the 1 um switches have no bottom gate contact, so that their drain and source
    # columns can run down past the channel to the tracks below
    set yb 18.2
    set xr 16.96
    tracks bias VSS [expr {$yb - 0.55}] IBIAS $yb nbias [expr {$yb + 0.55}] \
        tailgate $yb EN [expr {$yb + 1.52}]
    unit_row bias n 2 4 $yb bias $xr 5.18 {D T9 T10 D} {
        D   {VSS VSS VSS}
        T9  {IBIAS IBIAS VSS}
        T10 {nbias IBIAS VSS}
    }
    device xsb n 1 0.5 35.93 [expr {$yb + 0.3}] bias tailgate EN nbias 0

    # tail source, one diode unit among five
    foreach row {r1 r2} y {24.3 28.0} order {{D T12 T11 T12 D} {D T12 T12 T12 D}} {
        tracks $row VDD [expr {$y - 0.55}] tailgate $y tail [expr {$y + 0.55}] \
            EN [expr {$y + 0.72}]
        unit_row $row p 2 4 $y $row $xr 5.18 $order {
            D   {VDD VDD VDD}
            T11 {tailgate tailgate VDD}
            T12 {tail tailgate VDD}
        }
    }
    device xst p 1 0.45 41.085 28.0 r2 tailgate EN VDD 0

    # pmos mirror to the output, abba abba
    set yp 56.67
    tracks p VDD [expr {$yp - 3.0}] pgate $yp OUT [expr {$yp + 1.5}] EN [expr {$yp + 2.22}]
    unit_row p p 10 4 $yp p [expr {-4.5 * 5.18}] 5.18 {D A B B A A B B A D} {
        D {VDD VDD VDD}
        A {pgate pgate VDD}
        B {OUT pgate VDD}
    }

    # switches at the row ends, the one on OUT has its gate contact on the EN track
    device xsm p 1 0.45 -31.715 $yp p pgate EN VDD 0
    device xso p 1 0.45 31.715 [expr {$yp + 1.5}] p OUT EN VDD 0

    # wells and their taps
    rect nwell -10.5 17.5 10.5 39.8
    tap n -9.8 18.2 9.8 19.2
    tap n -9.8 38.1 9.8 39.1
    foreach y {18.7 38.6} {
        rect m1 9.0 [expr {$y - 0.14}] 12.3 [expr {$y + 0.14}]
        stack 12.0 $y 1 4
    }

    rect nwell 13.5 20.6 43.0 32.1
    tap n 14.2 21.3 42.3 22.3
    tap n 14.2 30.4 42.3 31.4

    rect nwell -48.5 43.8 48.5 69.54
    tap n -47.8 44.5 47.8 45.5
    tap n -47.8 67.84 47.8 68.84

    # substrate ring and tie rows
    tap p -54.5 0 54.5 1.0
    tap p -54.5 71.0 54.5 72.0
    tap p -54.5 0 -53.5 72.0
    tap p 53.5 0 54.5 72.0
    tap p -53.5 15.2 53.5 16.2
    tap p -53.5 41.3 53.5 42.3

    # trunks
    trunk nleft -7.2 {n ip1 ip2}
    trunk nright 7.2 {n ip1 ip2}
    trunk INN -0.6 {ip1 ip2}
    trunk INP 0.6 {ip1 ip2}
    trunk pgate -13.0 {n p}
    trunk OUT 27.0 {n p}
    trunk tail 12.0 {ip1 ip2 r1 r2} {18.7 38.6}
    trunk tailgate 35.49 {bias r1 r2}
    trunk EN 45.0 {bias r2 p}
    trunk VDD 15.0 {r1 r2 p} {21.8 30.9 45.0 68.34}
    foreach y {21.8 30.9 45.0 68.34} {
        stack 15.0 $y 1 4
    }

    # ground to the ring
    foreach x {-54.0 54.0} {
        touch n VSS $x
        stack $x 5.3 1 3 v
    }
    touch bias VSS 54.0
    stack 54.0 [expr {$yb - 0.55}] 1 3 v

    paint_tracks

    # ports
    pin VDD m4 14.85 60.0 15.15 61.0
    pin VSS m1 -1.0 0.36 1.0 0.64
    pin EN m4 44.85 40.0 45.15 41.0
    pin INP m4 0.45 28.0 0.75 29.0
    pin INN m4 -0.75 28.0 -0.45 29.0
    pin OUT m4 26.85 40.0 27.15 41.0
    pin IBIAS m3 20.5 [expr {$yb - 0.15}] 21.5 [expr {$yb + 0.15}]

    # magic's own rules first, so that a broken layout never reaches the gds
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes] [lrange $boxes 0 2]"
        }
        error "$count magic drc errors"
    }

    gds write ota_p
} err]} {
    puts stderr "ota_p: $err"
    file delete -force ota_p.gds
    exit 1
}
quit -noprompt
