package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] magic.tcl]
source [file join $root tiles check.tcl]

magic_runs {
    names {
        # REFUSED NAMES
        set before [cellname list allcells]
        attempt mos_empty {tiles::mos {} nfet_01v8_lvt 0.15 1 1}
        attempt mos_space {tiles::mos {strip 1} nfet_01v8_lvt 0.15 1 1}
        attempt ring_empty {tiles::guard_ring {} p {0 0 5 5}}
        attempt ring_tab "tiles::guard_ring {ring\t1} p {0 0 5 5}"
        attempt mim_empty {tiles::mim {} 1 1}
        attempt mim_space {tiles::mim { cap} 1 1}
        attempt new_cell_empty {tiles::new_cell {}}
        attempt new_cell_space {tiles::new_cell {top 1}}
        report names_cells [list $before [cellname list allcells]]
    }

    self {
        tiles::new_cell top
        tiles::rect metal1 0 0 1 1
        proc paint_of {cell} {
            load $cell
            box values -1000000 -1000000 1000000 1000000
            select area
            set layers [lindex [what -list] 0]
            select clear
            load $::tiles::current
            return $layers
        }

        # INTO THE CURRENT CELL
        set before [cellname list allcells]
        attempt mos_current {tiles::mos top nfet_01v8_lvt 0.15 1 1}
        report mos_current_paint [paint_of top]
        report mos_current_cells [list $before [cellname list allcells]]
        attempt ring_current {tiles::guard_ring top p {0 0 5 5}}
        attempt mim_current {tiles::mim top 1 1}
        attempt new_cell_current {tiles::new_cell top}
        report current_after [list $tiles::current [cellname list self]]

        # INTO AN ANCESTOR
        proc nest {name args} {
            tiles::build $name {
                tiles::new_cell $name
                tiles::rect metal2 0 0 1 1
                if {[llength $args] > 1} {
                    nest {*}$args
                } else {
                    tiles::mos [lindex $args 0] nfet_01v8_lvt 0.15 1 1
                }
            }
        }
        attempt ancestor {nest middle top}
        report ancestor_cells [list $before [cellname list allcells]]
        report ancestor_current [list $tiles::current [cellname list self]]
        report ancestor_paint [paint_of top]
        attempt nested_current {nest middle middle}
        report nested_current_cells [list $before [cellname list allcells]]
        attempt deep {nest middle lower top}
        report deep_cells [list $before [cellname list allcells]]
        tiles::new_cell other
        attempt other_ancestor {nest middle other}
    }

    cleanup {
        tiles::new_cell top
        tiles::rect metal1 0 0 1 1

        # REFUSED PARAMETER
        set before [cellname list allcells]
        attempt bad_length {tiles::mos strip nfet_01v8_lvt 0.1 1 1}
        report bad_length_cells [list $before [cellname list allcells]]
        report bad_length_current [list $tiles::current [cellname list self]]

        # ERROR AFTER DRAWING
        proc pair {name} {
            tiles::build $name {
                tiles::mos ${name}_strip nfet_01v8_lvt 0.15 1 1
                tiles::guard_ring ${name}_ring p {0 0 5 5}
                tiles::new_cell $name
                tiles::place strip ${name}_strip 0 0
                error "planted failure in $name"
            }
        }
        attempt pair {pair pair}
        report pair_cells [list $before [cellname list allcells]]
        report pair_current [list $tiles::current [cellname list self]]
        attempt pair_ports {tiles::ports pair_strip}
        proc holder {name} {
            tiles::build $name {
                tiles::new_cell $name
                tiles::mos ${name}_strip nfet_01v8_lvt 0.15 1 1
                tiles::place strip ${name}_strip 0 0
                error "planted failure in $name"
            }
        }
        attempt holder {holder holder}
        report holder_cells [list $before [cellname list allcells]]

        # SUCCESS
        report mos_ports [dict keys [tiles::mos strip nfet_01v8_lvt 0.15 1 1]]
        report mos_exists [cellname list exists strip]
        report mos_success_current [list $tiles::current [cellname list self]]

        # DELAY CELL
        set before [cellname list allcells]
        attempt delay_cell_current {tiles::delay_cell top}
        report delay_cell_cells [list $before [cellname list allcells]]
    }
}

proc unchanged {pair} {
    lassign $pair before after
    return [expr {[lsort $before] eq [lsort $after] ? "unchanged" : "before: $before, after: $after"}]
}

# EMPTY AND SPACED NAMES
test mos_empty {tiles::mos refuses an empty name} -body {
    reported names mos_empty
} -result {1 {cell name must not be empty}}

test mos_space {tiles::mos refuses a name with a space} -body {
    reported names mos_space
} -result {1 {cell name "strip 1" must not contain whitespace}}

test ring_empty {tiles::guard_ring refuses an empty name} -body {
    reported names ring_empty
} -result {1 {cell name must not be empty}}

test ring_tab {tiles::guard_ring refuses a name with a tab} -body {
    reported names ring_tab
} -result [list 1 "cell name \"ring\t1\" must not contain whitespace"]

test mim_empty {tiles::mim refuses an empty name} -body {
    reported names mim_empty
} -result {1 {cell name must not be empty}}

test mim_space {tiles::mim refuses a name that starts with a space} -body {
    reported names mim_space
} -result {1 {cell name " cap" must not contain whitespace}}

test new_cell_empty {tiles::new_cell refuses an empty name} -body {
    reported names new_cell_empty
} -result {1 {cell name must not be empty}}

test new_cell_space {tiles::new_cell refuses a name with a space} -body {
    reported names new_cell_space
} -result {1 {cell name "top 1" must not contain whitespace}}

test names_no_cell {refused names leave no cell in Magic} -body {
    unchanged [reported names names_cells]
} -result unchanged

test check_newline {a newline in a name stops} -body {
    tiles::check_cell "strip\n1" {}
} -returnCodes error -result "cell name \"strip\n1\" must not contain whitespace"

# INTO THE CURRENT CELL
test mos_current {tiles::mos refuses the name of the cell being edited} -body {
    reported self mos_current
} -result {1 {cell "top" is the cell being edited and cannot be drawn into itself}}

test mos_current_paint {the refused tiles::mos leaves the paint of the current cell} -body {
    reported self mos_current_paint
} -result metal1

test mos_current_cells {the refused tiles::mos leaves no new cell} -body {
    unchanged [reported self mos_current_cells]
} -result unchanged

test ring_current {tiles::guard_ring refuses the name of the cell being edited} -body {
    reported self ring_current
} -result {1 {cell "top" is the cell being edited and cannot be drawn into itself}}

test mim_current {tiles::mim refuses the name of the cell being edited} -body {
    reported self mim_current
} -result {1 {cell "top" is the cell being edited and cannot be drawn into itself}}

test new_cell_current {tiles::new_cell refuses the name of the cell being edited} -body {
    reported self new_cell_current
} -result {1 {cell "top" is the cell being edited and cannot be drawn into itself}}

test current_after {the cell being edited stays current after the refusals} -body {
    reported self current_after
} -result {top top}

# INTO AN ANCESTOR
test ancestor {a cell drawn inside its own drawing stops} -body {
    reported self ancestor
} -result {1 {cell "top" is still being drawn (top > middle) and cannot be drawn into itself}}

test ancestor_cells {the refused nested drawing leaves no half-built cell} -body {
    unchanged [reported self ancestor_cells]
} -result unchanged

test ancestor_current {the outer cell is current again after the refused nested drawing} -body {
    reported self ancestor_current
} -result {top top}

test ancestor_paint {the refused nested drawing leaves the outer cell's paint} -body {
    reported self ancestor_paint
} -result metal1

test nested_current {a builder drawing into the cell that its caller is drawing stops} -body {
    reported self nested_current
} -result {1 {cell "middle" is the cell being edited and cannot be drawn into itself}}

test nested_current_cells {that refusal leaves no half-built cell} -body {
    unchanged [reported self nested_current_cells]
} -result unchanged

test deep {a cell two levels up is refused too} -body {
    reported self deep
} -result {1 {cell "top" is still being drawn (top > middle > lower) and cannot be drawn into itself}}

test deep_cells {the refusal two levels down leaves no half-built cell} -body {
    unchanged [reported self deep_cells]
} -result unchanged

test other_ancestor {the chain starts at the cell that was being edited when the builder was called} -body {
    reported self other_ancestor
} -result {1 {cell "other" is still being drawn (other > middle) and cannot be drawn into itself}}

# CLEAN UP
test bad_length {a refused L is reported as before} -body {
    reported cleanup bad_length
} -result {1 {nfet_01v8_lvt needs L of at least 0.15 um, got 0.1}}

test bad_length_cells {a refused L leaves no new cell} -body {
    unchanged [reported cleanup bad_length_cells]
} -result unchanged

test bad_length_current {a refused L leaves the current cell} -body {
    reported cleanup bad_length_current
} -result {top top}

test pair {an error after drawing comes back unchanged} -body {
    reported cleanup pair
} -result {1 {planted failure in pair}}

test pair_cells {an error after drawing deletes the subcells and the cell} -body {
    unchanged [reported cleanup pair_cells]
} -result unchanged

test pair_current {an error after drawing puts back the caller's cell} -body {
    reported cleanup pair_current
} -result {top top}

test pair_ports {the deleted subcells keep no ports} -body {
    reported cleanup pair_ports
} -result {1 {no ports are recorded for cell "pair_strip"}}

test holder_cells {a subcell drawn and placed inside the failed cell goes too} -body {
    unchanged [reported cleanup holder_cells]
} -result unchanged

test mos_ports {a builder still returns its ports} -body {
    reported cleanup mos_ports
} -result {g d s bbox}

test mos_exists {a drawn cell stays} -body {
    reported cleanup mos_exists
} -result strip

test mos_success_current {a drawn cell puts back the caller's cell} -body {
    reported cleanup mos_success_current
} -result {top top}

# DELAY CELL
test delay_cell_current {tiles::delay_cell refuses the name of the cell being edited} -body {
    reported cleanup delay_cell_current
} -result {1 {cell "top" is the cell being edited and cannot be drawn into itself}}

test delay_cell_cells {the refused delay cell leaves no subcells} -body {
    unchanged [reported cleanup delay_cell_cells]
} -result unchanged

cleanupTests
