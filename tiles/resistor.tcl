namespace eval tiles {}

proc tiles::check_resistor {length} {
    variable rule
    check_grid "resistor L" $length
    if {$length < $rule(res.length_min) - 1e-9} {
        error "res_high_po_0p35 needs L of at least $rule(res.length_min) um, got $length"
    }
}

# A res_high_po_0p35 body standing upright with a contacted head at each end. Magic extracts the
# body length plus the head allowance as L, so the body is drawn that much shorter than length.
proc tiles::poly_resistor {name length} {
    build $name {
        check_resistor $length
        set width [rule_nm res.width]
        set body [expr {[nm $length] - [rule_nm res.length_extracted]}]
        set head [rule_nm res.head]
        set cut [rule_nm mcon.size]
        set side [rule_nm met1.mcon_enclosure]
        set end [rule_nm met1.mcon_enclosure_end]
        set inset [half_down [expr {$width - $cut}]]

        new_cell $name

        # BODY AND HEADS
        paint_nm xhrpoly 0 0 $width $body
        set result [dict create]
        foreach {port y1 y2 cut_y} [list a -$head 0 [expr {-$head + $end}] \
                                         b $body [expr {$body + $head}] [expr {$body + $head - $end - $cut}]] {
            paint_nm xpc 0 $y1 $width $y2
            paint_nm li 0 $y1 $width $y2
            paint_nm mcon $inset $cut_y [expr {$inset + $cut}] [expr {$cut_y + $cut}]
            set pad [list [expr {$inset - $side}] [expr {$cut_y - $end}] [expr {$inset + $cut + $side}] [expr {$cut_y + $cut + $end}]]
            paint_nm metal1 {*}$pad
            dict set result $port [port_um metal1 $pad]
        }

        dict set result bbox [extent]
        ports $name $result
        return $result
    }
}
