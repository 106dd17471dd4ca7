namespace eval dogwood {

    # GRID UNITS
    proc units {value} {
        variable grid
        return [expr {int(round($value / $grid))}]
    }

    proc microns {count} {
        variable grid
        return [format %.3f [expr {$count * $grid}]]
    }

    # PORT NAMES
    # Default net of each role, overridden by the caller's ports dict.
    proc port_names {procname defaults ports} {
        if {[llength $ports] % 2} {
            error "$procname: ports must be role name pairs, got '$ports'"
        }
        dict for {role net} $ports {
            if {![dict exists $defaults $role]} {
                error "$procname: ports has an unknown role '$role' (roles: [join [dict keys $defaults] {, }])"
            }
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "$procname: ports gives role $role the bad net name '$net'"
            }
            dict set defaults $role $net
        }
        return $defaults
    }

    proc finger_leaf {kind} {
        return [expr {$kind eq "p" ? "pfet5_finger" : "nfet5_finger"}]
    }

    # ABBA PAIR
    proc diffpair_defaults {} {
        return {
            name {} kind p fingers 4 rows 1 sources common
            ports {} outdir .
        }
    }

    proc diffpair_check {parameters} {
        set p [merge diffpair_abba [diffpair_defaults] $parameters]
        require_name diffpair_abba [dict get $p name]
        require_choice diffpair_abba kind [dict get $p kind] {p n}
        require_count diffpair_abba fingers [dict get $p fingers]
        require_count diffpair_abba rows [dict get $p rows]
        require_choice diffpair_abba sources [dict get $p sources] {common split}
        set body [expr {[dict get $p kind] eq "p" ? "VDD" : "VSS"}]
        set given [dict get $p ports]
        dict set p ports [port_names diffpair_abba [dict create gate_a INP gate_b INN \
            drain_a OUTN drain_b OUTP source TAIL source_a TAILA source_b TAILB body $body] \
            [dict get $p ports]]

        # every role of the chosen sources on a net of its own; the other
        # sources' roles are not drawn, so naming them is a mistake
        set unused [expr {[dict get $p sources] eq "split" ? "source" : "source_a source_b"}]
        foreach role $unused {
            if {[dict exists $given $role]} {
                error "diffpair_abba: ports gives $role, which a pair with [dict get $p sources] sources does not have"
            }
        }
        set seen [dict create]
        foreach role [diffpair_roles $p] {
            set net [dict get $p ports $role]
            if {[dict exists $seen $net]} {
                error "diffpair_abba: ports puts [dict get $seen $net] and $role on one net, $net, and every role of a pair needs a net of its own"
            }
            dict set seen $net $role
        }
        if {[dict get $p fingers] % 2 && [dict get $p rows] % 2} {
            set gates "gate_a ([dict get $p ports gate_a]) and gate_b ([dict get $p ports gate_b])"
            error "diffpair_abba: fingers [dict get $p fingers] is odd, so $gates share a centroid only over an even number of rows, got rows [dict get $p rows]"
        }
        dict set p leaf [finger_leaf [dict get $p kind]]
        return $p
    }

    # One row per list: a dummy at each end around the ABBA run. Odd rows swap A and B,
    # so an odd run per row still shares one centroid over an even number of rows.
    proc abba_rows {fingers rows} {
        require_count abba_rows fingers $fingers
        require_count abba_rows rows $rows
        if {$fingers % 2 && $rows % 2} {
            error "abba_rows: $fingers fingers a side in a row need an even number of rows, got $rows"
        }
        set result {}
        for {set row 0} {$row < $rows} {incr row} {
            set run {}
            for {set k 0} {$k < $fingers / 2} {incr k} {
                lappend run A B B A
            }
            if {$fingers % 2} {
                lappend run A B
            }
            if {$row % 2} {
                set run [string map {A B B A} $run]
            }
            lappend result [list D {*}$run D]
        }
        return $result
    }

    # Mean slot of a token, as {column row}.
    proc centroid {rows token} {
        set count 0
        set columns 0.0
        set rowsum 0.0
        set row 0
        foreach slots $rows {
            set column 0
            foreach slot $slots {
                if {$slot eq $token} {
                    incr count
                    set columns [expr {$columns + $column}]
                    set rowsum [expr {$rowsum + $row}]
                }
                incr column
            }
            incr row
        }
        if {$count == 0} {
            error "centroid: no slot holds '$token'"
        }
        return [list [expr {$columns / $count}] [expr {$rowsum / $count}]]
    }

    # A row that reads the same both ways, from a dict of token counts. Each half
    # spreads the tokens evenly; one token with an odd count takes the centre.
    proc palindrome {counts} {
        set odd {}
        set entries {}
        dict for {token count} $counts {
            require_count palindrome "count of $token" $count
            if {$count % 2} {
                lappend odd $token
            }
            set half [expr {$count / 2}]
            for {set k 0} {$k < $half} {incr k} {
                lappend entries [list [expr {($k + 0.5) / $half}] [llength $entries] $token]
            }
        }
        if {[llength $odd] > 1} {
            error "palindrome: [join $odd { and }] have odd counts, and only one can take the centre"
        }
        set left {}
        foreach entry [lsort -real -index 0 [lsort -integer -index 1 $entries]] {
            lappend left [lindex $entry 2]
        }
        return [concat $left $odd [lreverse $left]]
    }

    # Every finger with its place and nets. The right half of each row is flipped,
    # so the row is a mirror image about its centre. Nets maps a token to its
    # drain, gate and source; a token's gate is taken at the pad that pads names,
    # and ties names the column a token's gate is joined to in metal1.
    proc finger_devices {leaf rows nets pads ties body} {
        set width [leaf $leaf width]
        set height [leaf $leaf height]
        set devices {}
        set row 0
        foreach slots $rows {
            set columns [llength $slots]
            set column 0
            foreach slot $slots {
                lassign [dict get $nets $slot] drain gate source
                lappend devices [dict create token $slot column $column row $row \
                    flipped [expr {2 * $column >= $columns}] \
                    x [snap [expr {$column * $width}]] y [snap [expr {$row * $height}]] \
                    drain $drain gate $gate source $source body $body \
                    pad [expr {[dict exists $pads $slot] ? [dict get $pads $slot] : ""}] \
                    tie [expr {[dict exists $ties $slot] ? [dict get $ties $slot] : ""}]]
                incr column
            }
            incr row
        }
        return $devices
    }

    proc diffpair_devices {p} {
        set ports [dict get $p ports]
        set split [expr {[dict get $p sources] eq "split"}]
        set body [dict get $ports body]
        set nets [dict create \
            A [list [dict get $ports drain_a] [dict get $ports gate_a] \
                [dict get $ports [expr {$split ? "source_a" : "source"}]]] \
            B [list [dict get $ports drain_b] [dict get $ports gate_b] \
                [dict get $ports [expr {$split ? "source_b" : "source"}]]] \
            D [list $body $body $body]]
        return [finger_devices [dict get $p leaf] \
            [abba_rows [dict get $p fingers] [dict get $p rows]] \
            $nets {A pad_top B pad_bottom} {D source} $body]
    }

    # Metal2 straps of one row, as {role y0 y1} from the row's lower edge: one slot
    # of the diffusion for each role of diffusion, then one strap on each pad line.
    proc finger_straps {leaf roles pads} {
        set bottom [leaf $leaf diff_bottom]
        set slot [expr {([leaf $leaf diff_top] - $bottom) / [llength $roles]}]
        set height [expr {min([rule strap_max], [rule strap_share] * $slot)}]
        set straps {}
        set index 0
        foreach role $roles {
            set middle [expr {$bottom + ($index + 0.5) * $slot}]
            lappend straps [list $role [snap [expr {$middle - $height / 2}]] \
                [snap [expr {$middle + $height / 2}]]]
            incr index
        }
        set half [expr {[rule gate_strap] / 2}]
        foreach {role pad} $pads {
            set middle [leaf $leaf $pad]
            lappend straps [list $role [snap [expr {$middle - $half}]] [snap [expr {$middle + $half}]]]
        }
        return $straps
    }

    # Roles in port order, shared by the layout labels and the netlist.
    proc diffpair_roles {p} {
        set roles {gate_a gate_b drain_a drain_b}
        if {[dict get $p sources] eq "split"} {
            lappend roles source_a source_b
        } else {
            lappend roles source
        }
        return [concat $roles body]
    }

    proc mirror_roles {p} {
        set roles reference
        for {set k 1} {$k < [llength [dict get $p ratios]]} {incr k} {
            lappend roles out$k
        }
        return [concat $roles body]
    }

    # The body net is labelled on the ring, after these.
    proc res_roles {p} {
        set roles start_a
        if {[dict get $p ports start_a] ne [dict get $p ports start_b]} {
            lappend roles start_b
        }
        return [concat $roles end_a end_b]
    }

    # Roles of the metal3 risers that join the rows, left to right. Each B riser
    # takes the mirror place of its A riser, and a common source sits on the axis.
    proc diffpair_risers {p} {
        if {[dict get $p sources] eq "split"} {
            return {drain_a source_a gate_a gate_b source_b drain_b}
        }
        return {drain_a gate_a source gate_b drain_b}
    }

    proc mirror_risers {p} {
        set roles {}
        foreach strap [mirror_straps $p] {
            if {[lindex $strap 0] ne "body"} {
                lappend roles [lindex $strap 0]
            }
        }
        return $roles
    }

    # Centres of count risers spread evenly over a row of the given width. The
    # right half is taken from the left half, so rounding to the grid cannot
    # break the mirror.
    proc riser_places {width count} {
        set places {}
        for {set index 1} {$index <= $count} {incr index} {
            set mirror [expr {$count + 1 - $index}]
            if {$mirror < $index} {
                lappend places [snap [expr {$width - [lindex $places $mirror-1]}]]
            } else {
                lappend places [snap [expr {$width * $index / ($count + 1.0)}]]
            }
        }
        return $places
    }

    # The straps are mirror images about the row's middle line, as the gate pads
    # are (gate_b below, gate_a above), so each input sees the same nets at the
    # same distances. Each gate strap has the other side's drain beside it, which
    # moves with it in difference mode and adds no Miller capacitance.
    proc diffpair_straps {p} {
        if {[dict get $p sources] eq "split"} {
            set roles {drain_a source_a body source_b drain_b}
        } else {
            set roles {drain_a body source body drain_b}
        }
        return [finger_straps [dict get $p leaf] $roles {gate_a pad_top gate_b pad_bottom}]
    }

    # INTERDIGITATED MIRROR
    # ratios lists the reference first, then each output, in units of fingers.
    proc mirror_defaults {} {
        return {name {} kind p ratios {1 4} fingers 1 rows 1 ports {} outdir .}
    }

    proc mirror_check {parameters} {
        set p [merge mirror_interdigitated [mirror_defaults] $parameters]
        require_name mirror_interdigitated [dict get $p name]
        require_choice mirror_interdigitated kind [dict get $p kind] {p n}
        require_count mirror_interdigitated fingers [dict get $p fingers]
        require_count mirror_interdigitated rows [dict get $p rows]
        set ratios [dict get $p ratios]
        if {[llength $ratios] < 2} {
            error "mirror_interdigitated: ratios must list the reference and at least one output, got '$ratios'"
        }
        foreach ratio $ratios {
            require_count mirror_interdigitated "each of ratios" $ratio
        }
        set rail [expr {[dict get $p kind] eq "p" ? "VDD" : "VSS"}]
        set names [dict create reference IREF body $rail]
        for {set k 1} {$k < [llength $ratios]} {incr k} {
            dict set names out$k OUT$k
        }
        dict set p ports [port_names mirror_interdigitated $names [dict get $p ports]]
        dict set p leaf [finger_leaf [dict get $p kind]]
        mirror_rows $ratios [dict get $p fingers] [dict get $p rows]
        return $p
    }

    # Tokens: R for the reference, 1, 2, ... for the outputs, D for the dummies.
    # Refusals name the ports instead.
    proc mirror_rows {ratios fingers rows} {
        set counts [dict create]
        set odd {}
        set token R
        set index 0
        foreach ratio $ratios {
            set port [expr {$index ? "output $index (out$index)" : "the reference"}]
            set total [expr {$ratio * $fingers}]
            if {$total % $rows} {
                error "mirror_interdigitated: the finger count of $port, $total (ratio $ratio times fingers $fingers), does not split evenly over rows $rows"
            }
            dict set counts $token [expr {$total / $rows}]
            if {($total / $rows) % 2} {
                lappend odd $port
            }
            set token [incr index]
        }
        # Tokens with an odd count a row take the middle in turn, in one order in
        # even rows and the other in odd rows, so over two rows each is centred.
        set tokens {}
        dict for {token count} $counts {
            if {$count % 2} {
                lappend tokens $token
            }
        }
        if {[llength $tokens] > 1 && $rows % 2 == 0} {
            foreach token $tokens {
                if {[dict get $counts $token] > 1} {
                    dict set counts $token [expr {[dict get $counts $token] - 1}]
                } else {
                    dict unset counts $token
                }
            }
            set run [palindrome $counts]
            set half [expr {[llength $run] / 2}]
            set left [lrange $run 0 [expr {$half - 1}]]
            set result {}
            for {set row 0} {$row < $rows} {incr row} {
                set middle [expr {$row % 2 ? [lreverse $tokens] : $tokens}]
                lappend result [list D {*}$left {*}$middle {*}[lreverse $left] D]
            }
            return $result
        }
        if {[llength $odd] > 1} {
            error "mirror_interdigitated: ratios [join $ratios :] with fingers $fingers over rows $rows give [join [lrange $odd 0 end-1] {, }] and [lindex $odd end] odd finger counts in each row, and only one can take the centre of a row unless the rows are even in number"
        }
        return [lrepeat $rows [list D {*}[palindrome $counts] D]]
    }

    proc mirror_devices {p} {
        set ports [dict get $p ports]
        set gate [dict get $ports reference]
        set rail [dict get $ports body]
        set nets [dict create R [list $gate $gate $rail] D [list $rail $rail $rail]]
        set pads [dict create R pad_top]
        for {set k 1} {$k < [llength [dict get $p ratios]]} {incr k} {
            dict set nets $k [list [dict get $ports out$k] $gate $rail]
            dict set pads $k pad_top
        }
        return [finger_devices [dict get $p leaf] \
            [mirror_rows [dict get $p ratios] [dict get $p fingers] [dict get $p rows]] \
            $nets $pads {D source R drain} $rail]
    }

    proc mirror_straps {p} {
        set roles {}
        for {set k 1} {$k < [llength [dict get $p ratios]]} {incr k} {
            lappend roles out$k
        }
        lappend roles body
        return [finger_straps [dict get $p leaf] $roles {reference pad_top}]
    }

    # RATIO ARRAY
    # ratio is p q: each chain of the B arm (nr*Rb) holds p*units segments and each
    # chain of the A arm (Rb) q*units. Every arm is parallel such chains joined at
    # both ends.
    proc res_defaults {} {
        return {name {} ratio {1 1} units 1 parallel 1 ports {} outdir .}
    }

    proc res_check {parameters} {
        set p [merge res_ratio [res_defaults] $parameters]
        require_name res_ratio [dict get $p name]
        set ratio [dict get $p ratio]
        if {[llength $ratio] != 2} {
            error "res_ratio: ratio must be two whole numbers p q, segments a unit in arm start_b and in arm start_a, got '$ratio'"
        }
        foreach number $ratio {
            require_count res_ratio "each of ratio p q" $number
        }
        require_count res_ratio units [dict get $p units]
        require_count res_ratio parallel [dict get $p parallel]
        dict set p ports [port_names res_ratio [dict create start_a EXC start_b EXC \
            end_a REF end_b SENSE body VSS] [dict get $p ports]]
        set ports [dict get $p ports]
        # an arm may end on the body net (a load to ground), and is then tied to the ring
        set body [dict get $ports body]
        foreach role {start_a start_b} {
            if {[dict get $ports $role] eq $body} {
                error "res_ratio: ports puts $role and body on one net, $body"
            }
        }
        foreach {first second} {end_a end_b start_a end_a start_a end_b start_b end_a start_b end_b} {
            set net [dict get $ports $first]
            if {$net eq [dict get $ports $second] && !($first eq "end_a" && $net eq $body)} {
                error "res_ratio: ports puts $first and $second on one net, $net, and each arm's end must be apart from the other nets"
            }
        }
        res_row $p
        return $p
    }

    proc res_row {p} {
        lassign [dict get $p ratio] arm_b arm_a
        set units [dict get $p units]
        set parallel [dict get $p parallel]
        set count_a [expr {$arm_a * $units * $parallel}]
        set count_b [expr {$arm_b * $units * $parallel}]
        if {$count_a % 2 && $count_b % 2} {
            set given "units $units"
            set times "units"
            if {$parallel > 1} {
                append given " and parallel $parallel"
                append times " times parallel"
            }
            error "res_ratio: ratio [join [dict get $p ratio] :] with $given gives arms start_a and start_b odd segment counts, $count_a (q times $times) and $count_b (p times $times), and only one arm can take the centre of the row"
        }
        return [list D {*}[palindrome [dict create A $count_a B $count_b]] D]
    }

    # Net between the k-th and next segment of a chain.
    proc res_link_net {arm chain k parallel} {
        if {$parallel > 1} {
            return "$arm${chain}_$k"
        }
        return "${arm}_$k"
    }

    # Segments, chains and metal2 pieces of the array. An arm's segments are taken
    # in order of x and cut into parallel runs, its chains. A chain is joined head
    # to head, top and bottom in turn, starting at the bottom head of its first
    # segment, and the chains of an arm share one start piece and one end piece.
    # chains maps an arm to its segments, chain after chain. Pieces are
    # {track x0 x1 net role columns}, with columns the segments whose heads are
    # tied to the piece.
    proc res_layout {p} {
        set leaf rhpo_segment
        set width [leaf $leaf width]
        set ports [dict get $p ports]
        set parallel [dict get $p parallel]
        set row [res_row $p]
        set shared [expr {[dict get $ports start_a] eq [dict get $ports start_b]}]
        set half [expr {[rule stub] / 2}]

        set chains [dict create A {} B {}]
        set column 0
        foreach token $row {
            if {$token ne "D"} {
                dict lappend chains $token $column
            }
            incr column
        }

        # the arms run from opposite ends, so that their ports are near mirror
        # images about the row's centre, and a shared start spans the row
        dict set chains B [lreverse [dict get $chains B]]

        # pieces as {side arm x0 x1 net role columns}
        set drafts {}
        foreach arm {A B} {
            set segments [dict get $chains $arm]
            set length [expr {[llength $segments] / $parallel}]
            set arm_lower [string tolower $arm]
            set starts {}
            set ends {}
            for {set chain 0} {$chain < $parallel} {incr chain} {
                set columns [lrange $segments [expr {$chain * $length}] [expr {($chain + 1) * $length - 1}]]
                set x [lmap c $columns {expr {($c + 0.5) * $width}}]
                for {set k 0} {$k < $length - 1} {incr k} {
                    set side [expr {$k % 2 ? "bottom" : "top"}]
                    set low [expr {min([lindex $x $k], [lindex $x $k+1])}]
                    set high [expr {max([lindex $x $k], [lindex $x $k+1])}]
                    lappend drafts [list $side $arm [snap [expr {$low - $half}]] [snap [expr {$high + $half}]] \
                        [res_link_net $arm [expr {$chain + 1}] [expr {$k + 1}] $parallel] link \
                        [lrange $columns $k $k+1]]
                }
                lappend starts [lindex $columns 0]
                lappend ends [lindex $columns end]
            }

            # the last segment's free head is away from its last link
            set last [expr {$length - 1}]
            set side top
            if {$last > 0} {
                set side [expr {($last - 1) % 2 ? "top" : "bottom"}]
            }
            lappend drafts [list $side $arm [snap [expr {([tcl::mathfunc::min {*}$ends] + 0.5) * $width - $half}]] \
                [snap [expr {([tcl::mathfunc::max {*}$ends] + 0.5) * $width + $half}]] \
                [dict get $ports end_$arm_lower] end_$arm_lower $ends]
            lappend drafts [list bottom $arm [snap [expr {([tcl::mathfunc::min {*}$starts] + 0.5) * $width - $half}]] \
                [snap [expr {([tcl::mathfunc::max {*}$starts] + 0.5) * $width + $half}]] \
                [dict get $ports start_$arm_lower] start_$arm_lower $starts]
        }

        # The arms share the tracks. Each arm runs from its own end of the row, and
        # a piece in the half nearer its arm's start takes the track next to the
        # row, one in the far half the track beyond, so a join of one arm and the
        # same join of the other lie at one distance from the ring. A piece that
        # would come within the metal2 spacing of another there takes the lowest
        # track that is clear.
        # The two arms' drafts are taken in turn, a piece of one and the piece at
        # its place in the other, so a pair that cannot share a distance is split
        # over neighbouring tracks.
        set middle [expr {[llength $row] * $width / 2.0}]
        set gap [rule track_gap]
        set taken [dict create]
        set turns [dict create A {} B {}]
        set index 0
        foreach draft $drafts {
            dict lappend turns [lindex $draft 1] $index
            incr index
        }
        set order {}
        foreach a [dict get $turns A] b [dict get $turns B] {
            lappend order {*}[concat $a $b]
        }
        set placed [dict create]
        foreach draft_index $order {
            lassign [lindex $drafts $draft_index] side arm x0 x1 net role columns
            set centre [expr {($x0 + $x1) / 2.0}]
            set near [expr {$arm eq "A" ? $centre <= $middle : $centre >= $middle}]
            set index [expr {$near ? 0 : 1}]
            set tried {}
            while {1} {
                set clear 1
                if {[dict exists $taken "$side $index"]} {
                    foreach span [dict get $taken "$side $index"] {
                        if {$x0 < [lindex $span 1] + $gap && [lindex $span 0] < $x1 + $gap} {
                            set clear 0
                        }
                    }
                }
                if {$clear} break
                lappend tried $index
                set index 0
                while {$index in $tried} {
                    incr index
                }
            }
            dict lappend taken "$side $index" [list $x0 $x1]
            dict set placed $draft_index [list [list $side $index] $x0 $x1 $net $role $columns]
        }
        set pieces [lmap draft_index [lsort -integer [dict keys $placed]] {dict get $placed $draft_index}]

        # tracks out from the row
        set tracks [dict create]
        foreach side {top bottom} {
            set count 1
            dict for {key spans} $taken {
                lassign $key used index
                if {$used eq $side} {
                    set count [expr {max($count, $index + 1)}]
                }
            }
            set list {}
            for {set index 0} {$index < $count} {incr index} {
                lappend list $index
            }
            dict set tracks $side $list
        }
        return [dict create row $row chains $chains parallel $parallel pieces $pieces tracks $tracks]
    }

    # Centre of a track, from the row's lower edge.
    proc res_track_y {side index} {
        set offset [expr {[rule track] + $index * [rule track_pitch]}]
        if {$side eq "top"} {
            return [snap [expr {[leaf rhpo_segment height] + $offset}]]
        }
        return [snap [expr {-$offset}]]
    }

    # Height kept free above and below the row for its tracks, whole ring segments.
    proc res_zone {count} {
        set need [expr {[rule track] + ($count - 1) * [rule track_pitch] + [rule track] / 2 + 0.25}]
        set segment [rule segment]
        return [snap [expr {ceil($need / $segment - 1e-9) * $segment}]]
    }

    # SHIELDED MIM ARRAY
    proc mim_defaults {} {
        return {name {} rows 5 columns 8 ports {} outdir .}
    }

    proc mim_check {parameters} {
        set p [merge mim_array [mim_defaults] $parameters]
        require_name mim_array [dict get $p name]
        require_count mim_array rows [dict get $p rows]
        require_count mim_array columns [dict get $p columns]
        dict set p ports [port_names mim_array {top TOP body VSS} [dict get $p ports]]
        if {[dict get $p ports top] eq [dict get $p ports body]} {
            error "mim_array: ports puts top and body on one net, [dict get $p ports body], which shorts the array"
        }
        return $p
    }

    # Units of the grid with a ring of dummies, as {column row dummy outer}: outer is
    # the side of a dummy that faces out of the array.
    proc mim_units {p} {
        set columns [expr {[dict get $p columns] + 2}]
        set rows [expr {[dict get $p rows] + 2}]
        set units {}
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set outer ""
                if {$column == 0} {
                    set outer left
                } elseif {$column == $columns - 1} {
                    set outer right
                } elseif {$row == 0} {
                    set outer bottom
                } elseif {$row == $rows - 1} {
                    set outer top
                }
                lappend units [list $column $row [expr {$outer ne ""}] $outer]
            }
        }
        return $units
    }

    # Extent of the shield under the grid, grown to cover the ring's metal1.
    proc mim_shield {p} {
        set pitch [leaf mim_unit width]
        set segment [rule segment]
        set width [expr {([dict get $p columns] + 2) * $pitch}]
        set height [expr {([dict get $p rows] + 2) * $pitch}]
        return [list [snap [expr {-$segment}]] [snap [expr {-$segment}]] \
            [snap [expr {$width + $segment}]] [snap [expr {$height + $segment}]]]
    }

    # GUARD RING
    proc ring_defaults {} {
        return {name {} kind ptap box {} net {} outdir .}
    }

    proc ring_check {parameters} {
        set p [merge guard_ring [ring_defaults] $parameters]
        require_name guard_ring [dict get $p name]
        require_choice guard_ring kind [dict get $p kind] {ptap nwell}
        require_box guard_ring box [dict get $p box]
        if {[dict get $p net] eq ""} {
            dict set p net [expr {[dict get $p kind] eq "ptap" ? "VSS" : "VDD"}]
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $p net]]} {
            error "guard_ring: net must be a plain net name, got '[dict get $p net]'"
        }
        return $p
    }

    # Inner edge of the ring: the box grown to whole segments and centred on the box,
    # as {x0 y0 columns rows} with x0 y0 in um.
    proc ring_frame {box} {
        require_box guard_ring box $box
        lassign $box x0 y0 x1 y1
        set segment [units [rule segment]]
        set origins {}
        set counts {}
        foreach low [list $x0 $y0] high [list $x1 $y1] {
            set span [expr {[units $high] - [units $low]}]
            set count [expr {($span + $segment - 1) / $segment}]
            set spare [expr {$count * $segment - $span}]
            lappend origins [microns [expr {[units $low] - $spare / 2}]]
            lappend counts $count
        }
        return [list {*}$origins {*}$counts]
    }

    # Lower-left corners of the segments, corners included, counter-clockwise from
    # the lower-left corner.
    proc ring_segments {box} {
        lassign [ring_frame $box] x0 y0 columns rows
        set segment [rule segment]
        set places {}
        for {set i -1} {$i <= $columns} {incr i} {
            lappend places [list [snap [expr {$x0 + $i * $segment}]] [snap [expr {$y0 - $segment}]]]
        }
        for {set j 0} {$j < $rows} {incr j} {
            lappend places [list [snap [expr {$x0 + $columns * $segment}]] [snap [expr {$y0 + $j * $segment}]]]
        }
        for {set i $columns} {$i >= -1} {incr i -1} {
            lappend places [list [snap [expr {$x0 + $i * $segment}]] [snap [expr {$y0 + $rows * $segment}]]]
        }
        for {set j [expr {$rows - 1}]} {$j >= 0} {incr j -1} {
            lappend places [list [snap [expr {$x0 - $segment}]] [snap [expr {$y0 + $j * $segment}]]]
        }
        return $places
    }

    # Outer edge of the ring, as a box.
    proc ring_outer {box} {
        lassign [ring_frame $box] x0 y0 columns rows
        set segment [rule segment]
        return [list [snap [expr {$x0 - $segment}]] [snap [expr {$y0 - $segment}]] \
            [snap [expr {$x0 + ($columns + 1) * $segment}]] [snap [expr {$y0 + ($rows + 1) * $segment}]]]
    }

    # DEVICE ROW
    # Fingers of one device with a dummy at each row end. Gate and drain may share
    # a net (a diode), and so may source and body; such a pair shares one strap.
    proc row_defaults {} {
        return {name {} kind p fingers 1 rows 1 ports {} outdir .}
    }

    proc row_check {parameters} {
        set p [merge device_row [row_defaults] $parameters]
        require_name device_row [dict get $p name]
        require_choice device_row kind [dict get $p kind] {p n}
        require_count device_row fingers [dict get $p fingers]
        require_count device_row rows [dict get $p rows]
        set body [expr {[dict get $p kind] eq "p" ? "VDD" : "VSS"}]
        dict set p ports [port_names device_row [dict create gate G drain D source S body $body] \
            [dict get $p ports]]
        set ports [dict get $p ports]
        foreach {first second} {drain source gate source gate body drain body} {
            if {[dict get $ports $first] eq [dict get $ports $second]} {
                error "device_row: ports puts $first and $second on one net '[dict get $ports $first]'"
            }
        }
        dict set p leaf [finger_leaf [dict get $p kind]]
        row_slots [dict get $p fingers] [dict get $p rows]
        return $p
    }

    # Tokens: M for the device, D for the dummies.
    proc row_slots {fingers rows} {
        if {$fingers % $rows} {
            error "device_row: fingers $fingers do not split evenly over rows $rows"
        }
        return [lrepeat $rows [list D {*}[lrepeat [expr {$fingers / $rows}] M] D]]
    }

    proc row_roles {} {
        return {gate drain source body}
    }

    # Roles with a strap of their own, in port order. A diode's drain is tied to
    # its gate in metal1, and a source on the body net lands on the body strap.
    proc row_strapped {p} {
        set ports [dict get $p ports]
        set roles gate
        if {[dict get $ports drain] ne [dict get $ports gate]} {
            lappend roles drain
        }
        if {[dict get $ports source] ne [dict get $ports body]} {
            lappend roles source
        }
        return [concat $roles body]
    }

    proc row_straps {p} {
        return [finger_straps [dict get $p leaf] [lrange [row_strapped $p] 1 end] {gate pad_top}]
    }

    # Riser roles left to right, the gate's in the middle.
    proc row_risers {p} {
        set strapped [row_strapped $p]
        set roles {}
        foreach role {drain gate source} {
            if {$role in $strapped} {
                lappend roles $role
            }
        }
        return $roles
    }

    proc row_devices {p} {
        set ports [dict get $p ports]
        set body [dict get $ports body]
        set gate [dict get $ports gate]
        set drain [dict get $ports drain]
        set nets [dict create M [list $drain $gate [dict get $ports source]] D [list $body $body $body]]
        set ties [dict create D source]
        if {$drain eq $gate} {
            dict set ties M drain
        }
        return [finger_devices [dict get $p leaf] \
            [row_slots [dict get $p fingers] [dict get $p rows]] $nets {M pad_top} $ties $body]
    }

    # RESISTOR STRING
    # Segments in series or in parallel from start to end, a dummy at each row end.
    proc string_defaults {} {
        return {name {} segments 1 mode series rows 1 ports {} outdir .}
    }

    proc string_check {parameters} {
        set p [merge res_string [string_defaults] $parameters]
        require_name res_string [dict get $p name]
        require_count res_string segments [dict get $p segments]
        require_choice res_string mode [dict get $p mode] {series parallel}
        require_count res_string rows [dict get $p rows]
        if {[dict get $p segments] % [dict get $p rows]} {
            error "res_string: segments [dict get $p segments] do not split evenly over rows [dict get $p rows]"
        }
        dict set p ports [port_names res_string {start A end B body VSS} [dict get $p ports]]
        set ports [dict get $p ports]
        foreach role {start end} {
            if {[dict get $ports $role] eq [dict get $ports body]} {
                error "res_string: ports puts $role on the body net '[dict get $ports body]'"
            }
        }
        if {[dict get $ports start] eq [dict get $ports end]} {
            error "res_string: ports puts start and end on one net '[dict get $ports start]'"
        }
        return $p
    }

    proc string_roles {} {
        return {start end body}
    }

    # Rows are stacked at this pitch, each with one track below and one above.
    proc string_pitch {} {
        return [snap [expr {[leaf rhpo_segment height] + 2 * [res_zone 1]}]]
    }

    # Segments and wiring of the string. Segments are {row column} in the order of
    # the series chain, which runs left to right in even rows and back in odd rows,
    # entering each row at a bottom head. Pieces are {row side x0 x1 net role
    # columns} on the row's track on that side, with columns the segments whose
    # heads are tied down to the piece. A bridge {x0 x1 row} is metal2 from the
    # row's top track to the next row's bottom track; a riser {x0 x1 landings} is
    # metal3 with a via2 on each landing {row side}.
    proc string_layout {p} {
        set width [leaf rhpo_segment width]
        set rows [dict get $p rows]
        set count [expr {[dict get $p segments] / $rows}]
        set half [expr {[rule stub] / 2}]
        set reach [expr {[rule landing] / 2}]
        set riser [expr {[rule riser] / 2}]
        set ports [dict get $p ports]
        set segments {}
        set pieces {}
        set bridges {}
        set risers {}

        if {[dict get $p mode] eq "parallel"} {
            set columns {}
            for {set column 1} {$column <= $count} {incr column} {
                lappend columns $column
            }
            for {set row 0} {$row < $rows} {incr row} {
                foreach column $columns {
                    lappend segments [list $row $column]
                }
            }
            set places {{} {}}
            if {$rows > 1} {
                set places [riser_places [expr {($count + 2) * $width}] 2]
            }
            foreach role {start end} side {bottom top} place $places {
                set x0 [expr {1.5 * $width - $half}]
                set x1 [expr {($count + 0.5) * $width + $half}]
                if {$place ne ""} {
                    set x0 [expr {min($x0, $place - $reach)}]
                    set x1 [expr {max($x1, $place + $reach)}]
                    set landings {}
                    for {set row 0} {$row < $rows} {incr row} {
                        lappend landings [list $row $side]
                    }
                    lappend risers [list [snap [expr {$place - $riser}]] [snap [expr {$place + $riser}]] $landings]
                }
                for {set row 0} {$row < $rows} {incr row} {
                    lappend pieces [list $row $side [snap $x0] [snap $x1] [dict get $ports $role] $role $columns]
                }
            }
            return [dict create columns [expr {$count + 2}] segments $segments pieces $pieces \
                bridges $bridges risers $risers]
        }

        set node 0
        for {set row 0} {$row < $rows} {incr row} {
            set columns {}
            for {set column 1} {$column <= $count} {incr column} {
                lappend columns $column
            }
            if {$row % 2} {
                set columns [lreverse $columns]
            }
            foreach column $columns {
                lappend segments [list $row $column]
            }
            set x [lmap column $columns {expr {($column + 0.5) * $width}}]
            if {$row == 0} {
                lappend pieces [list 0 bottom [snap [expr {[lindex $x 0] - $half}]] \
                    [snap [expr {[lindex $x 0] + $half}]] [dict get $ports start] start [lindex $columns 0]]
            }
            for {set k 0} {$k < $count - 1} {incr k} {
                set side [expr {$k % 2 ? "bottom" : "top"}]
                set left [expr {min([lindex $x $k], [lindex $x $k+1])}]
                set right [expr {max([lindex $x $k], [lindex $x $k+1])}]
                lappend pieces [list $row $side [snap [expr {$left - $half}]] [snap [expr {$right + $half}]] \
                    R_[incr node] link [lrange $columns $k $k+1]]
            }

            # The last segment leaves by its top head when the row holds an odd count,
            # and metal2 bridges the gap to the next row. From a bottom head a metal3
            # riser climbs over the row instead.
            set column [lindex $columns end]
            set middle [lindex $x end]
            set side [expr {$count % 2 ? "top" : "bottom"}]
            if {$row == $rows - 1} {
                lappend pieces [list $row $side [snap [expr {$middle - $half}]] [snap [expr {$middle + $half}]] \
                    [dict get $ports end] end $column]
            } elseif {$side eq "top"} {
                set net R_[incr node]
                set x0 [snap [expr {$middle - $half}]]
                set x1 [snap [expr {$middle + $half}]]
                lappend pieces [list $row top $x0 $x1 $net joint $column] \
                    [list [expr {$row + 1}] bottom $x0 $x1 $net joint $column]
                lappend bridges [list $x0 $x1 $row]
            } else {
                set net R_[incr node]
                set x0 [snap [expr {$middle - $reach}]]
                set x1 [snap [expr {$middle + $reach}]]
                lappend pieces [list $row bottom $x0 $x1 $net joint $column] \
                    [list [expr {$row + 1}] bottom $x0 $x1 $net joint $column]
                lappend risers [list [snap [expr {$middle - $riser}]] [snap [expr {$middle + $riser}]] \
                    [list [list $row bottom] [list [expr {$row + 1}] bottom]]]
            }
        }
        return [dict create columns [expr {$count + 2}] segments $segments pieces $pieces \
            bridges $bridges risers $risers]
    }
}
