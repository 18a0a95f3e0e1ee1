# danfit build, test and sign-off

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# A Python with the klayout module, for the guard ring check
PYTHON_EXE ?= python3

.PHONY: all layout ring extract hemt size test signoff clean

all: layout extract signoff

# M1 as the NF repair sized it, 300 um in 120 fingers, at its bias then,
# tt and 27 C: the run that the README shows
EXTRACT = -device nfet_01v8 -w 300 -l 0.15 -nf 120 -id 2.8m -vds 0.763 -corner tt -temp 27

# Draw the block and write build/gds/lna.gds
layout:
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna/lna.tcl < /dev/null

# Check the p-tap ring round the M1 row in build/gds/lna.gds
ring: layout
	$(PYTHON_EXE) layout/lna/ring.py build/gds/lna.gds

# Extract the noise parameters and gains of M1 into build/danfit/m1, draw
# its circles on a Smith chart there, and find its source inductor of
# closest approach
extract:
	tclsh bin/danfit extract $(EXTRACT) -out build/danfit/m1
	tclsh bin/danfit circles -from build/danfit/m1
	tclsh bin/danfit feedback -from build/danfit/m1 -sweep-series-l 0 10n 41

# Extract the HEMT case of Chapter 2 at three drain temperatures, sweep its
# series L_s, and write studies/hemt/results.md
hemt:
	tclsh studies/hemt/study.tcl -td "1000 2000 3000" -out build/hemt

# Search the block's sizes from the noise parameters of M1 and the M2 branch
# at every corner, and write build/danfit/size/sizes.spice
size:
	tclsh bin/danfit size-lna -out build/danfit/size

test:
	tclsh tests/all.tcl

signoff: layout
	signoff run signoff/lna.toml

clean:
	rm -rf build
