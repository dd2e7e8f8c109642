namespace eval tiles {}

proc tiles::guard_ring {name kind inner args} {
    variable rule

    build $name {
        set options [parse_options tiles::guard_ring [list -space $rule(ring.space) -width $rule(ring.width)] $args]
        set space [dict get $options -space]
        set width [dict get $options -width]
        check_ring $kind $inner $space $width

        lassign [box_nm $inner] x1 y1 x2 y2
        set gap [nm $space]
        set band [nm $width]
        set cut [rule_nm licon.size]
        set cut_gap [expr {max([rule_nm licon.space], [rule_nm mcon.space])}]
        set li_over [rule_nm li.enclosure_end]
        set inset [half_down [expr {$band - $cut}]]
        if {$kind eq "p"} {
            set tap psd
            set contact psc
        } else {
            set tap nsd
            set contact nsc
        }

        # OUTLINE
        set left [expr {$x1 - $gap - $band}]
        set bottom [expr {$y1 - $gap - $band}]
        set right [expr {$x2 + $gap + $band}]
        set top [expr {$y2 + $gap + $band}]
        set sides [dict create \
            bottom [list $left $bottom $right [expr {$bottom + $band}]] \
            top    [list $left [expr {$top - $band}] $right $top] \
            left   [list $left $bottom [expr {$left + $band}] $top] \
            right  [list [expr {$right - $band}] $bottom $right $top]]

        new_cell $name

        # TAP
        dict for {side box} $sides {
            paint_nm $tap {*}$box
        }

        # LOCAL INTERCONNECT
        set track_left [expr {$left + $inset}]
        set track_bottom [expr {$bottom + $inset}]
        set track_right [expr {$right - $inset}]
        set track_top [expr {$top - $inset}]
        set li_left [expr {$track_left - $li_over}]
        set li_right [expr {$track_right + $li_over}]
        paint_nm li $li_left $track_bottom $li_right [expr {$track_bottom + $cut}]
        paint_nm li $li_left [expr {$track_top - $cut}] $li_right $track_top
        paint_nm li $track_left $track_bottom [expr {$track_left + $cut}] $track_top
        paint_nm li [expr {$track_right - $cut}] $track_bottom $track_right $track_top

        # CONTACTS
        # Side contacts stop short of the corners so that no licon or mcon meets another across a corner.
        set cuts [list \
            [list $track_left $track_bottom $track_right [expr {$track_bottom + $cut}]] \
            [list $track_left [expr {$track_top - $cut}] $track_right $track_top]]
        set side_low [expr {$track_bottom + $cut + $cut_gap}]
        set side_high [expr {$track_top - $cut - $cut_gap}]
        if {$side_high - $side_low >= $cut} {
            lappend cuts [list $track_left $side_low [expr {$track_left + $cut}] $side_high]
            lappend cuts [list [expr {$track_right - $cut}] $side_low $track_right $side_high]
        }
        foreach box $cuts {
            paint_nm $contact {*}$box
            paint_nm mcon {*}$box
        }

        # METAL
        dict for {side box} $sides {
            paint_nm metal1 {*}$box
        }

        # WELL
        if {$kind eq "n"} {
            set margin [rule_nm nwell.ntap_enclosure]
            paint_nm nwell [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]
        }

        set result [dict create]
        dict for {side box} $sides {
            dict set result $side [port_um metal1 $box]
        }
        dict set result inside [box_um [list [expr {$left + $band}] [expr {$bottom + $band}] \
                                             [expr {$right - $band}] [expr {$top - $band}]]]
        dict set result bbox [extent]
        ports $name $result
        return $result
    }
}
