# rsram build, tests and sign-off
PYTHON ?= python3
YOSYS ?= yosys
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BENCHES = function retention retention_low wake read_access sleep_current active_power
TRIM_SAMPLES ?= 32
TRIM_SPICE ?= design/trim.spice
TRIM_RECORD ?= doc/trim.rst

.PHONY: all seq array stimuli test signoff sleep_typical trim crossings pending clean

all: seq array stimuli

# sequencer as kit cells
seq: build/rsram_seq.spice

build/rsram_seq.v: rtl/rsram_seq.sv scripts/synth_seq.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/synth_seq.log -c scripts/synth_seq.tcl

build/rsram_seq.spice: build/rsram_seq.v scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py build/rsram_seq.v $(KIT_SPICE) -o $@

# committed generated netlists and stimuli, rewritten from their scripts
array: design/rs_array.spice

design/rs_array.spice: design/rs_array.py
	$(PYTHON) design/rs_array.py $@

stimuli: $(BENCHES:%=benches/%.stim)

benches/%.stim: benches/pattern.py
	$(PYTHON) benches/pattern.py $* -o $@

test: seq
	$(PYTHON) tests/run.py

signoff: all
	signoff run signoff/rsram.toml

# sleep ratio at the typical corner, 27 and 100 C, beside the row's fast corner; about 4 CPU minutes a run
sleep_typical: all
	signoff sim signoff/rsram.toml sleep_current --corner tt --at temp=27,100 --out build/sleep_typical

# Trim search, every process corner at 0 and 100 C, two simulations at once. Each sample of each
# corner and temperature runs code 1, and higher codes only where the guard is short.
trim:
	signoff sim signoff/rsram.toml trim --corner tt,ss,ff,sf,fs --at temp=0,100 --samples $(TRIM_SAMPLES) -j 2 --out build/trim
	$(PYTHON) benches/trim.py collect build/trim --samples $(TRIM_SAMPLES) --trim $(TRIM_SPICE) --record $(TRIM_RECORD) \
		--command "make trim TRIM_SAMPLES=$(TRIM_SAMPLES)"

# block benches at the crossings of the corners, two simulations at once, into doc/corners.rst
crossings: seq
	$(PYTHON) scripts/crossings.py --out build/crossings --table doc/corners.rst -j 2

pending:
	cat signoff/pending

clean:
	rm -rf build
