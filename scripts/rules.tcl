namespace eval rules {
    # kit layer numbers, as in the layer definitions of the kit's klayout rule deck
    variable layers {
        Activ 1/0 Cont 6/0 nSD 7/0 nSDBlock 7/21 Metal1 8/0 Metal2 10/0 pSD 14/0
        Metal3 30/0 NWell 31/0 PWellBlock 46/21 Metal4 50/0 DigiSub 60/0 Metal5 67/0
        TopMetal2 134/0
    }

    variable tie_reach 20

    # label, layer, wider than, run above, least space (um)
    variable spaces {
        M1.e Metal1 0.3 1 0.22
        M1.f Metal1 10 10 0.6
        M2.e Metal2 0.39 1 0.24
        M2.f Metal2 10 10 0.6
        M3.e Metal3 0.39 1 0.24
        M3.f Metal3 10 10 0.6
        M4.e Metal4 0.39 1 0.24
        M4.f Metal4 10 10 0.6
        M5.e Metal5 0.39 1 0.24
        M5.f Metal5 10 10 0.6
        TM2.bR TopMetal2 5 50 5
    }

    # neighbours are searched up to this many times the least space
    variable window 3

    variable deck {
def region(layout, cell, layers, name)
  index = layout.find_layer(*layers.fetch(name))
  index.nil? ? RBA::Region.new : RBA::Region.new(cell.begin_shapes_rec(index))
end

STEP = 2 * Math::PI / 256

# grows a convex polygon by the radius with an arc of the 256-gon at each
# corner, ten times faster than minkowski_sum on a block
def rounded(corners, radius)
  area = 0
  corners.each_with_index { |a, i| b = corners[(i + 1) % corners.size]; area += a.x * b.y - b.x * a.y }
  corners = corners.reverse if area < 0
  outline = []
  corners.each_with_index do |corner, i|
    before = corners[i - 1]
    after = corners[(i + 1) % corners.size]
    start = Math.atan2(before.x - corner.x, corner.y - before.y)
    finish = Math.atan2(corner.x - after.x, after.y - corner.y)
    finish += 2 * Math::PI while finish < start - 1e-9
    angles = [start]
    k = (start / STEP).floor + 1
    while k * STEP < finish
      angles << k * STEP
      k += 1
    end
    angles << finish
    angles.each do |angle|
      outline << RBA::Point.new((corner.x + radius * Math.cos(angle)).round, (corner.y + radius * Math.sin(angle)).round)
    end
  end
  RBA::Polygon.new(outline)
end

def grown(ties, radius)
  region = RBA::Region.new
  ties.each do |polygon|
    polygon.decompose_convex.each { |piece| region.insert(rounded(piece.each_point.to_a, radius)) }
  end
  region
end

# the arcs lie inside the true circles, so the reach found is never short,
# and the radius is doubled from one step up because large grows are slow
def reach(nplus, ties, step)
  covered = lambda { |radius| (nplus - grown(ties, radius)).is_empty? }
  box = nplus.bbox + ties.bbox
  limit = (Math.sqrt(box.width.to_f**2 + box.height.to_f**2) * 1.001).ceil + step
  low = 0
  high = step
  until covered.call(high)
    raise "ties grown by #{high} dbu still leave N+ uncovered" if high > limit
    low = high
    high *= 2
  end
  while high - low > step
    middle = (low + high) / 2
    if covered.call(middle)
      high = middle
    else
      low = middle
    end
  end
  high
end

begin
  layers = {}
  $layers.split(";").each do |entry|
    name, layer, datatype = entry.split
    layers[name] = [layer.to_i, datatype.to_i]
  end

  layout = RBA::Layout.new
  layout.read($input)
  dbu = layout.dbu
  step = [(0.005 / dbu).round, 1].max

  names = $cells.to_s.split
  if names.empty?
    tops = layout.top_cells
    raise "#{$input} has no cell" if tops.empty?
    raise "#{$input} has #{tops.size} top cells, name one of #{tops.map(&:name).join(' ')}" if tops.size > 1
    names = [tops[0].name]
  end

  names.each do |name|
    cell = layout.cell(name)
    raise "no cell #{name} in #{$input}" if cell.nil?
    puts "cell #{name}"

    # N+ area and substrate tie as the kit's deck derives them
    fetch = lambda { |layer| region(layout, cell, layers, layer) }
    digisub = fetch.call("DigiSub")
    pwell = RBA::Region.new(cell.bbox) - fetch.call("PWellBlock") - fetch.call("NWell") - (digisub - digisub.sized(-1))
    activ = fetch.call("Activ")
    psd = fetch.call("pSD")
    nplus = (activ - (psd + fetch.call("nSDBlock"))) & pwell
    ties = (activ & psd & pwell).interacting(fetch.call("Cont"))
    if nplus.is_empty?
      puts "lu #{name} none"
    elsif ties.is_empty?
      puts "lu #{name} notie"
    else
      puts "lu #{name} %.3f" % (reach(nplus, ties, step) * dbu)
    end

    # wide-line spaces
    $spaces.split(";").each do |entry|
      label, layer, width, run, window = entry.split
      metal = fetch.call(layer)
      half = (width.to_f / 2 / dbu).round
      wide = metal.sized(-half).sized(half)
      pairs = metal.separation_check(wide, (window.to_f / dbu).round, false, RBA::Region::Euclidian,
                                     nil, (run.to_f / dbu).round + 1, nil, true)
      distances = []
      pairs.each { |pair| distances << pair.distance }
      if distances.empty?
        puts "space #{name} #{label} none"
      else
        puts "space #{name} #{label} %.3f" % (distances.min * dbu)
      end
    end
  end
  puts "done"
rescue => problem
  puts "error #{problem.message}"
  exit 2
end
}
}

proc rules::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# how far from a wide line neighbours are searched
proc rules::reach_of {least} {
    variable window
    format %g [expr {$window * $least}]
}

# runs KLayout once over the cells (the only top cell when none is named)
# and returns what it printed
proc rules::run_klayout {gds cells} {
    variable layers
    variable spaces
    variable deck

    if {![file isfile $gds]} {
        error "no layout $gds"
    }
    set layer_list {}
    foreach {name number} $layers {
        lappend layer_list "$name [string map {/ { }} $number]"
    }
    set space_list {}
    foreach {label layer width run least} $spaces {
        lappend space_list "$label $layer $width $run [reach_of $least]"
    }

    set channel [file tempfile script rules.rb]
    puts -nonewline $channel $deck
    close $channel
    set errors [file tempfile errors_path rules.err]
    set command [list klayout -b -r $script -rd input=[file normalize $gds] -rd cells=$cells \
        -rd layers=[join $layer_list {;}] -rd spaces=[join $space_list {;}]]
    set code [catch {exec {*}$command 2>@ $errors} output]
    close $errors
    set stderr [string trim [read_file $errors_path]]
    file delete $script $errors_path

    if {$code} {
        set reason [lsearch -inline -regexp [split $output \n] {^error }]
        if {$reason ne ""} {
            error "klayout: [string range $reason 6 end]"
        }
        set tail [join [lrange [split [string trim "$stderr\n$output"] \n] end-9 end] \n]
        error "klayout failed on $gds: $tail"
    }
    return $output
}

# every line must be one of ours, and every cell must report every figure once
proc rules::parse {text cells} {
    variable spaces
    set labels [concat LU.b [lmap {label layer width run least} $spaces {set label}]]
    set number {^\d+\.\d+$}
    set figures {}
    set cell ""
    set done 0
    foreach line [split [string trim $text] \n] {
        if {$done} {
            error "unexpected line after the end: $line"
        }
        switch -regexp -matchvar match -- $line {
            {^cell (\S+)$} {
                set cell [lindex $match 1]
                if {[dict exists $figures $cell]} {
                    error "cell $cell reported twice"
                }
                dict set figures $cell {}
                continue
            }
            {^lu (\S+) (\S+)$} {
                lassign $match - name value
                set label LU.b
                set valid [expr {$value in {none notie} || [regexp $number $value]}]
            }
            {^space (\S+) (\S+) (\S+)$} {
                lassign $match - name label value
                set valid [expr {$label in $labels && $label ne "LU.b" && ($value eq "none" || [regexp $number $value])}]
            }
            {^done$} {
                set done 1
                continue
            }
            default {
                error "cannot parse klayout line: $line"
            }
        }
        if {!$valid || $name ne $cell} {
            error "cannot parse klayout line: $line"
        }
        if {[dict exists $figures $cell $label]} {
            error "$label reported twice for $cell"
        }
        dict set figures $cell $label $value
    }
    if {!$done} {
        error "klayout output ends early"
    }
    if {[llength $cells] > 0 && [lsort [dict keys $figures]] ne [lsort -unique $cells]} {
        error "klayout reported cells [dict keys $figures], expected $cells"
    }
    if {[dict size $figures] == 0} {
        error "klayout reported no cell"
    }
    dict for {cell found} $figures {
        foreach label $labels {
            if {![dict exists $found $label]} {
                error "no $label figure for $cell"
            }
        }
    }
    return $figures
}

proc rules::measure {gds {cells {}}} {
    parse [run_klayout $gds $cells] $cells
}

# returns the printed lines and the labels that fail
proc rules::judge {found} {
    variable tie_reach
    variable spaces

    set value [dict get $found LU.b]
    switch -- $value {
        none {
            set lines [list [format "%-7s %-10s no N+ area outside an N-well" LU.b N+]]
            set failed {}
        }
        notie {
            set lines [list [format "%-7s %-10s no substrate tie for the N+ area, limit %s um  VIOLATED" LU.b N+ $tie_reach]]
            set failed LU.b
        }
        default {
            set holds [expr {$value <= $tie_reach}]
            set lines [list [format "%-7s %-10s %8s um to a tie, limit %s um  %s" LU.b N+ $value $tie_reach \
                [expr {$holds ? "ok" : "VIOLATED"}]]]
            set failed [expr {$holds ? {} : {LU.b}}]
        }
    }

    foreach {label layer width run least} $spaces {
        set value [dict get $found $label]
        if {$value eq "none"} {
            lappend lines [format "%-7s %-10s none within %s um beside a line wider than %s um" \
                $label $layer [reach_of $least] $width]
            continue
        }
        set holds [expr {$value >= $least}]
        lappend lines [format "%-7s %-10s %8s um space, limit %s um  %s" $label $layer $value $least \
            [expr {$holds ? "ok" : "VIOLATED"}]]
        if {!$holds} {
            lappend failed $label
        }
    }
    list $lines $failed
}

proc rules::main {argv} {
    if {[llength $argv] ni {1 2}} {
        error "usage: rules.tcl LAYOUT.gds ?TOPCELL?"
    }
    lassign $argv gds cell
    set figures [measure $gds $cell]
    dict for {name found} $figures {
        lassign [judge $found] lines failed
        puts "$gds, cell $name"
        foreach line $lines {
            puts "  $line"
        }
    }
    if {[llength $failed] > 0} {
        puts "error: [join $failed {, }] violated in $gds"
        return 1
    }
    puts "every rule holds in $gds"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    if {[catch {rules::main $argv} code]} {
        puts "error: $code"
        exit 1
    }
    exit $code
}
