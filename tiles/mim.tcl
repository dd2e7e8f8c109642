namespace eval tiles {}

# The cap_mim_m3_1 plate sits on metal3, which is the bottom plate; mimcc ties the top plate to metal4.
# The top plate is contacted over its whole area, or with -contact right by one via3 at its right edge.
proc tiles::mim {name width length args} {
    build $name {
        check_mim $width $length
        set options [parse_options tiles::mim {-contact area} $args]
        set contact [dict get $options -contact]
        if {$contact ni {area right}} {
            error "tiles::mim: -contact must be area or right, got \"$contact\""
        }
        set w [nm $width]
        set l [nm $length]
        set plate [rule_nm capm.met3_enclosure]
        # Magic grows the mimcc box by the via3 border, so the box sits that much closer to the edge than the cut.
        set inset [expr {[rule_nm capm.via3_enclosure] - [rule_nm via3.met3_enclosure]}]
        set over [expr {[rule_nm via3.met4_enclosure] - [rule_nm via3.met3_enclosure]}]

        new_cell $name

        # PLATES
        set bottom [list -$plate -$plate [expr {$w + $plate}] [expr {$l + $plate}]]
        set cut [list $inset $inset [expr {$w - $inset}] [expr {$l - $inset}]]
        if {$contact eq "right"} {
            set side [via_box via3]
            set low [expr {[half_down [expr {$l - $side}]]}]
            set cut [list [expr {$w - $inset - $side}] $low [expr {$w - $inset}] [expr {$low + $side}]]
        }
        lassign $cut x1 y1 x2 y2
        set top [list [expr {$x1 - $over}] [expr {$y1 - $over}] [expr {$x2 + $over}] [expr {$y2 + $over}]]
        # A lone edge contact leaves too little metal4, so its pad reaches out to the right, where the wire goes.
        if {$contact eq "right"} {
            lassign $top x1 y1 x2 y2
            set x2 [expr {max($x2, $x1 + [grid_up [expr {[rule_nm met4.area] * 1000.0 / ($y2 - $y1)}]])}]
            set top [list $x1 $y1 $x2 $y2]
        }
        paint_nm metal3 {*}$bottom
        paint_nm mimcap 0 0 $w $l
        paint_nm metal4 {*}$top
        paint_nm mimcc {*}$cut

        set result [dict create \
            top [port_um metal4 $top] \
            bottom [port_um metal3 $bottom] \
            capm [box_um [list 0 0 $w $l]] \
            bbox [extent]]
        ports $name $result
        return $result
    }
}
