# Comparator layout

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: build/layout/sar_comparator.gds

# Remove the old view first, because Magic exits 0 after a script error
build/layout/sar_comparator.gds: layout/sar_comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sar_comparator.tcl </dev/null
	@test -s $@ || { echo "magic wrote no layout"; exit 1; }

layout-png: doc/sar_comparator_layout.png

doc/sar_comparator_layout.png: build/layout/sar_comparator.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
