# mastrel: make typical | noise CD=1p | calib | logic | test | signoff
SIGNOFF_CONFIG := signoff/mastrel.toml
CD ?= 7p
COSIM := build/cosim/calib_cosim.so
LOGIC := logic/calib.sv logic/calib_cosim.sv

.PHONY: all logic typical noise calib baseline loop test pytest signoff clean

all: logic

logic: $(COSIM)

# vlnggen names the library after the first .v file, so the wrapper is linked under that name.
$(COSIM): $(LOGIC)
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../logic/calib_cosim.sv build/cosim/calib_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module calib_cosim calib_cosim.v ../../logic/calib.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $(COSIM) || { tail -20 build/cosim/vlnggen.log; exit 1; }

typical: logic
	signoff sim $(SIGNOFF_CONFIG) channel --corner tt --samples 0

noise:
	signoff sim $(SIGNOFF_CONFIG) noise --corner tt --at cd=$(CD)

calib: logic
	signoff sim $(SIGNOFF_CONFIG) calib --corner tt --samples 0

baseline:
	signoff sim $(SIGNOFF_CONFIG) baseline --corner tt

loop:
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt

pytest:
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: logic
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# what CI runs after installing
test: pytest signoff

clean:
	rm -rf build
