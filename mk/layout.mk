# DRAWN BLOCKS
# one KLayout script a block, layout/BLOCK.py, run by the Python that carries the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_BLOCKS := pap_ls pap_drv

.PHONY: layout layout-pictures

layout: $(LAYOUT_BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/kit.py
	$(PYTHON_EXE) $< $@

# the pictures are committed, so they are remade only on request
layout-pictures: $(LAYOUT_BLOCKS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@
