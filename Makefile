# vinstack sizer

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
WIDTHS := data/widths.tcl layout/fingers.tcl

CELLS := hv_stack ls_3v3 ls_6v6 clamp oneshot interlock sense
# Cells drawn as schematics only, until their layout generators exist
SCHEMATICS := gate_channel
BENCHES := stack ls_3v3 ls_6v6 chain clamp powerup window flag gate photon

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.mag)
DECKS := $(BENCHES:%=build/benches/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

CONFIGS := signoff/gate_channel.toml

.PHONY: views devices test check signoff crossings clean xschem-home

views: $(NETLISTS) $(LAYOUTS) $(GDS) $(DECKS) build/devices/tt.tsv

# xschem exits without a netlist when HOME has no .xschem folder
xschem-home:
	@mkdir -p $(HOME)/.xschem

build/netlist/%.spice: xschem/%.sch xschem/%.sym $(WIDTHS) | xschem-home
	@mkdir -p $(@D)
	@echo "netlist: $*"
	@$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) $< > build/netlist/$*.out 2>&1 || { cat build/netlist/$*.out; exit 1; }
	@test -s $@

build/benches/%.spice: xschem/tb_%.sch $(CELLS:%=xschem/%.sym) $(SCHEMATICS:%=xschem/%.sch) $(SCHEMATICS:%=xschem/%.sym) $(WIDTHS) | xschem-home
	@mkdir -p $(@D)
	@echo "bench deck: $*"
	@$(XSCHEM) -o $(@D) -N $*.spice $< > build/benches/$*.out 2>&1 || { cat build/benches/$*.out; exit 1; }
	@test -s $@

# Every layout comes from one Magic run, in a fresh folder
build/layout/.done: $(wildcard layout/*.tcl) $(WIDTHS)
	@rm -rf $(@D) && mkdir -p $(@D)
	@echo "layout: $(CELLS)"
	@cd $(@D) && $(MAGIC) ../../layout/build.tcl > build.out 2>&1 || { cat build.out; exit 1; }
	@for cell in $(CELLS); do grep -q "^layout: $$cell box" $(@D)/build.out || { cat $(@D)/build.out; exit 1; }; done
	@touch $@

$(LAYOUTS): build/layout/.done

# The top netlist holds every cell below it
build/netlist/gate_channel.spice: $(filter-out xschem/tb_% xschem/gate_channel.sch,$(wildcard xschem/*.sch xschem/*.sym))

# Device tables rebuilt for comparison with data/devices
build/devices/tt.tsv: sizer/vinstack sizer/devices.tcl sizer/corners.tcl sizer/runner.tcl
	@echo "devices: rebuilding the tables"
	@tclsh sizer/vinstack devices -workers 2 -out build/devices

# Device tables, committed
devices:
	tclsh sizer/vinstack devices -workers 2

# GDS of a cell, for the layout checks
build/gds/%.gds: build/layout/.done layout/gds.tcl
	@mkdir -p $(@D)
	@cd build/layout && CELL=$* OUT=$(abspath $@) $(MAGIC) ../../layout/gds.tcl > ../gds/$*.out 2>&1 || { cat ../gds/$*.out; exit 1; }
	@test -s $@

signoff: views
	signoff run signoff/gate_channel.toml

# Every bench at every corner crossing, outside CI; rewrites doc/corners.rst
crossings: views
	tclsh benches/crossings.tcl

# Unit tests only, while working
test: views
	@tclsh tests/all.tcl

# Every test and every sign-off run
check: views
	@tclsh tests/all.tcl $(CONFIGS)

clean:
	rm -rf build
