# ============================================================
#  Makefile   layouts, netlists and tests
# ============================================================
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
GENERATORS := $(wildcard generators/*.tcl)

LAYOUTS  := build/gds/ota.gds
NETLISTS := build/spice/ota.spice
TABLES   := build/arcpf/sections.csv build/arcpf/sections.param

.PHONY: all test clean

all: $(LAYOUTS) $(NETLISTS) $(TABLES)
	@echo "layouts:  $(LAYOUTS)"
	@echo "netlists: $(NETLISTS)"
	@echo "tables:   $(TABLES)"

# ------------------------------------------------------------
#  Layouts
# ------------------------------------------------------------
# Magic may leave an old GDS and still exit 0 after a Tcl error, so the
# target is removed first and must exist afterwards.
build/gds/ota.gds: blocks/ota/ota.tcl $(GENERATORS)
	@mkdir -p build/gds build/mag build/log
	@rm -f $@
	$(MAGIC) $< > build/log/$(@F).out 2>&1 || { tail -20 build/log/$(@F).out; exit 1; }
	@test -s $@ || { tail -20 build/log/$(@F).out; echo "no $@ written"; exit 1; }

# ------------------------------------------------------------
#  Schematic netlists
# ------------------------------------------------------------
build/spice/ota.spice: blocks/ota/ota.spice
	@mkdir -p build/spice
	cp $< $@

# ------------------------------------------------------------
#  Section values
# ------------------------------------------------------------
# The committed blocks/arcpf/sections.csv must equal this fresh build,
# which the sign-off's rebuilt check compares.
build/arcpf/sections.csv: design/polyphase.py
	@mkdir -p build/arcpf
	python3 design/polyphase.py --out $@

# The benches read the committed table as ngspice parameters, rz1 to rz6
# in ohm and cz1 to cp6 in farad.
build/arcpf/sections.param: blocks/arcpf/sections.csv design/sections_param.py
	@mkdir -p build/arcpf
	python3 design/sections_param.py $< $@

# ------------------------------------------------------------
#  Tests
# ------------------------------------------------------------
test: all
	@bash tests/run

clean:
	rm -rf build
