# ============================================================
#  Makefile   layouts, netlists and tests
# ============================================================
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
GENERATORS := $(wildcard generators/*.tcl)

SECTIONS      := 1 2 3 4 5 6
PASSIVE_CELLS := $(foreach n,$(SECTIONS),arcpf_res_s$(n) arcpf_cap_s$(n))
PASSIVE_GDS   := $(PASSIVE_CELLS:%=build/gds/%.gds)
PASSIVE_SPICE := $(PASSIVE_CELLS:%=build/spice/%.spice)
SECTION_GDS   := $(SECTIONS:%=build/gds/arcpf_s%.gds)
SECTION_SPICE := $(SECTIONS:%=build/spice/arcpf_s%.spice)
CAP_MAPS      := $(SECTIONS:%=build/arcpf/arcpf_cap_s%.map)
ARCPF_SOURCES := blocks/arcpf/sections.csv blocks/arcpf/sections.tcl \
                 blocks/arcpf/resistors.tcl blocks/arcpf/capacitors.tcl \
                 blocks/arcpf/section.tcl blocks/ota/ota.spice build/units.tcl

SAR_SOURCES := blocks/sar/dac.tcl generators/centroid.tcl

LAYOUTS  := build/gds/ota.gds $(PASSIVE_GDS) $(SECTION_GDS) build/gds/sar_dac.gds
NETLISTS := build/spice/ota.spice $(PASSIVE_SPICE) $(SECTION_SPICE) build/spice/sar_dac.spice
TABLES   := build/arcpf/sections.csv build/arcpf/sections.param $(CAP_MAPS) build/benches/replica.inc \
            build/sar/sar_dac.map

# The pinned venv runs the calculator, the plots and pytest.
VENV    := .venv
PYTHON  := $(VENV)/bin/python3
TOOLS   := magic netgen ngspice klayout signoff tclsh8.6 python3.11 patch git

.PHONY: all test clean tools

all: tools $(LAYOUTS) $(NETLISTS) $(TABLES)
	@echo "layouts:  $(LAYOUTS)"
	@echo "netlists: $(NETLISTS)"
	@echo "tables:   $(TABLES)"

# ------------------------------------------------------------
#  Tools and venv
# ------------------------------------------------------------
# One line names the first missing tool and where it comes from.
tools:
	@for tool in $(TOOLS); do \
	    command -v $$tool > /dev/null || { \
	        case $$tool in \
	            tclsh8.6)   where="Debian package tcl8.6" ;; \
	            python3.11) where="Python 3.11 with the Debian package python3.11-venv" ;; \
	            patch|git)  where="Debian package $$tool" ;; \
	            *)          where="the machine's EDA tools, see README.md" ;; \
	        esac; \
	        echo "make: $$tool is not on PATH ($$where)"; exit 1; }; \
	done
	@[ -n "$(PDK_ROOT)" ] && [ -d "$(PDK_ROOT)/sky130A" ] || { echo "make: PDK_ROOT has no sky130A"; exit 1; }
	@echo 'package require tcltest' | tclsh8.6 > /dev/null 2>&1 || { echo "make: tclsh8.6 has no tcltest (Debian package tcl8.6)"; exit 1; }

$(VENV)/installed: requirements.txt
	python3.11 -m venv $(VENV) || { echo "make: python3.11 cannot make a venv (Debian package python3.11-venv)"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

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

# One Magic run draws the twelve section arrays and the six sections into
# build/mag, and one Magic run a cell writes its GDS (see layout.tcl).
$(PASSIVE_GDS) $(SECTION_GDS) &: blocks/arcpf/layout.tcl blocks/arcpf/gds.tcl $(ARCPF_SOURCES) \
                                 $(GENERATORS) build/gds/ota.gds
	@mkdir -p build/gds build/mag build/log
	@rm -f $(PASSIVE_GDS) $(SECTION_GDS)
	$(MAGIC) $< > build/log/arcpf.out 2>&1 || { tail -20 build/log/arcpf.out; exit 1; }
	@for gds in $(PASSIVE_GDS) $(SECTION_GDS); do \
	    cell=$$(basename $$gds .gds); \
	    $(MAGIC) blocks/arcpf/gds.tcl $$cell > build/log/gds-$$cell.out 2>&1 && test -s $$gds || \
	        { tail -20 build/log/gds-$$cell.out; echo "no $$gds written"; exit 1; }; \
	done

build/gds/sar_dac.gds: blocks/sar/layout.tcl $(SAR_SOURCES) $(GENERATORS)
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

# The committed copies in blocks/arcpf/ must equal these fresh builds,
# which the sign-off's rebuilt check compares.
$(PASSIVE_SPICE) $(SECTION_SPICE) $(CAP_MAPS) &: blocks/arcpf/netlists.tcl generators/centroid.tcl $(ARCPF_SOURCES)
	@mkdir -p build/spice build/arcpf
	tclsh8.6 $< build/spice build/arcpf

# The committed blocks/sar/sar_dac.spice must equal this fresh build.
build/spice/sar_dac.spice build/sar/sar_dac.map &: blocks/sar/netlists.tcl $(SAR_SOURCES)
	@mkdir -p build/spice build/sar
	tclsh8.6 $< build/spice build/sar

# ------------------------------------------------------------
#  Device units
# ------------------------------------------------------------
# The res_xhigh_po unit length that gives 5 kohm at typical and 27 C, the
# res_xhigh_po value against length at every kit width, and the
# cap_mim_m3_1 value against w and l, all solved from the kit's models.
# dowel::res_unit holds the unit's width and length in um, its model
# value and the target in ohm. dowel::res_fit holds, for each width, ohm
# per um of drawn length and the two heads' ohm. dowel::mim_unit holds fF
# per um2, fF per um of w + l and a constant in fF.
#
# The model is linear in length apart from the body's voltage
# coefficient, which at the 10 mV drive bends R(l) by under 8 ppm at the
# 1 um check, and the printed figures are rounded to 6 digits. The misses
# came to 9.1 ppm at most (5.73 um), so RES_FIT_ERROR leaves a margin of
# 10 and is still 10 times finer than the 0.1 % the tests hold ohms to.
RES_FIT_WIDTHS := 0.35 0.69 1.41 2.85 5.73
RES_FIT_ERROR  := 1e-4
RES_FIT_KEYS   := $(subst .,p,$(RES_FIT_WIDTHS))
UNIT_FIGURES   := unit_width unit_target_ohm unit_error_ohm unit_length unit_ohms \
                  mim_area_ff mim_edge_ff mim_offset_ff mim_fit_error \
                  fit_short_length fit_long_length fit_check_length \
                  $(foreach key,$(RES_FIT_KEYS),fit_$(key)_per_um fit_$(key)_end fit_$(key)_check_ohms)

build/units.tcl: benches/res_unit.sp benches/res_fit.sp benches/cap_unit.sp
	@mkdir -p build/units
	@rm -f $@ build/units/units.out
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/units/kit.spice
	cd build/units && for deck in res_unit res_fit cap_unit; do \
	    ngspice -b ../../benches/$$deck.sp >> units.out 2>&1 || { tail -20 units.out; exit 1; }; \
	done
	@awk -F ' = ' -v names="$(UNIT_FIGURES)" -v widths="$(RES_FIT_WIDTHS)" -v bound="$(RES_FIT_ERROR)" \
	    '/^(unit|mim|fit)_[a-z0-9_]+ = / { value[$$1] = $$2 } \
	    END { \
	        count = split(names, name, " "); \
	        for (i = 1; i <= count; i++) \
	            if (!(name[i] in value) || value[name[i]] !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$$/) { \
	                print "build/units.tcl: no number " name[i] " in build/units/units.out" > "/dev/stderr"; exit 1 } \
	        error = value["unit_error_ohm"] + 0; \
	        if (error > 1 || error < -1) { \
	            print "build/units.tcl: the solve missed the target by " error " ohm" > "/dev/stderr"; exit 1 } \
	        fit = value["mim_fit_error"] + 0; \
	        if (fit > 1e-4 || fit < -1e-4) { \
	            print "build/units.tcl: the MiM fit is off by " fit " at a fourth size" > "/dev/stderr"; exit 1 } \
	        check = value["fit_check_length"] + 0; \
	        table = ""; \
	        count = split(widths, width, " "); \
	        for (i = 1; i <= count; i++) { \
	            key = "fit_" width[i]; sub(/\./, "p", key); \
	            per_um = value[key "_per_um"] + 0; ohms = value[key "_check_ohms"] + 0; \
	            if (per_um <= 0 || ohms <= 0) { \
	                print "build/units.tcl: the res_xhigh_po fit at width " width[i] " has no positive ohms" > "/dev/stderr"; exit 1 } \
	            miss = (per_um * check + value[key "_end"]) / ohms - 1; \
	            if (miss > bound || miss < -bound) { \
	                print "build/units.tcl: the res_xhigh_po fit at width " width[i] " is off by " miss " at " check " um" > "/dev/stderr"; exit 1 } \
	            table = table (i > 1 ? " " : "") width[i] " {per_um " value[key "_per_um"] " end " value[key "_end"] "}" } \
	        print "# written by: make build/units.tcl (ngspice -b benches/res_unit.sp, res_fit.sp and cap_unit.sp, tt, 27 C)"; \
	        print "namespace eval dowel {}"; \
	        printf "set dowel::res_unit {width %s length %s ohms %s target %s}\n", \
	            value["unit_width"], value["unit_length"], value["unit_ohms"], value["unit_target_ohm"]; \
	        printf "set dowel::mim_unit {area %s edge %s offset %s}\n", \
	            value["mim_area_ff"], value["mim_edge_ff"], value["mim_offset_ff"]; \
	        printf "set dowel::res_fit {%s}\n", table \
	    }' build/units/units.out > $@.part && mv $@.part $@ || { rm -f $@.part; tail -20 build/units/units.out; exit 1; }
	@cat $@

# ------------------------------------------------------------
#  Section values
# ------------------------------------------------------------
# The committed blocks/arcpf/sections.csv must equal this fresh build,
# which the sign-off's rebuilt check compares.
build/arcpf/sections.csv: design/polyphase.py $(VENV)/installed
	@mkdir -p build/arcpf
	$(PYTHON) design/polyphase.py --out $@

# The benches read the committed table as ngspice parameters, rz1 to rz6
# in ohm and cz1 to cp6 in farad.
build/arcpf/sections.param: blocks/arcpf/sections.csv design/sections_param.py $(VENV)/installed
	@mkdir -p build/arcpf
	$(PYTHON) design/sections_param.py $< $@

# ------------------------------------------------------------
#  Bench includes
# ------------------------------------------------------------
build/benches/replica.inc: blocks/ota/ota.spice benches/replica.awk
	@mkdir -p build/benches
	awk -f benches/replica.awk $< > $@.part && mv $@.part $@

# ------------------------------------------------------------
#  Tests
# ------------------------------------------------------------
# The venv comes first on PATH, because tests/run and the sign-off's
# command faults call python3.
test: all
	@PATH="$(CURDIR)/$(VENV)/bin:$$PATH" bash tests/run

clean:
	rm -rf build
