MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = nrow prow delay_cell line_bias inverter_pair trim_array trimmed_stage
LIBRARY = $(wildcard tiles/*.tcl)
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all test tcl-tests signoff guard-rings clean

all: $(CELLS:%=build/gds/%.gds)

# Magic exits 0 on a script that does not parse, so an 'exit 1' waits on stdin behind the script's own quit.
build/gds/%.gds: layout/%.tcl $(LIBRARY)
	@mkdir -p build/gds build/mag build/log
	echo 'exit 1' | magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/$*.log 2>&1 || (tail -20 build/log/$*.log; exit 1)

tcl-tests:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/tiles.toml

guard-rings: all
	$(PYTHON) checks/guard_rings.py $(CELLS:%=build/gds/%.gds)

test:
	@rm -f build/steps.txt
	@tools/step tcl-tests tclsh tests/all.tcl
	@tools/step layouts $(MAKE) --no-print-directory all
	@tools/step guard-rings $(PYTHON) checks/guard_rings.py $(CELLS:%=build/gds/%.gds)
	@tools/step signoff-tiles signoff run signoff/tiles.toml
	@tools/summary

clean:
	rm -rf build
