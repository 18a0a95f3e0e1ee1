# danfit build, test and sign-off

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout test signoff clean

all: layout signoff

# Draw the block and write build/gds/lna.gds
layout:
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna/lna.tcl < /dev/null

test:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/lna.toml

clean:
	rm -rf build
