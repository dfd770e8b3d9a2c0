MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout
# Magic reads its commands from stdin once the script is done, so quit is fed there
MAGIC := echo quit -noprompt | magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: bitcell-layout column-layout
all: $(LAYOUT)/bitcell.gds $(LAYOUT)/column.gds

bitcell-layout: $(LAYOUT)/bitcell.gds

# a Tcl error leaves Magic running to the end with exit code 0, so the output is checked instead
$(LAYOUT)/bitcell.gds: layout/bitcell.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/bitcell.tcl
	@test -s $@

$(LAYOUT)/column.gds: layout/column.tcl layout/bitcell.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/column.tcl
	@test -s $@

column-layout: $(LAYOUT)/column.gds netlist
	signoff extract signoff/column.toml column
	klayout -zz -r layout/snapshot.py -rd gds=$(LAYOUT)/column.gds -rd png=doc/column_layout.png
