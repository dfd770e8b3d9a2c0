RULES_GDS := build/layout/bitcell.gds build/layout/column.gds

.PHONY: layout-rules

# the project's own LU.b and wide-line spacing measurement, besides the kit's DRC deck
layout-rules: $(RULES_GDS)
	python3 layout/rules.py $^
