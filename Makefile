# 24 GHz receive channel on IHP SG13G2: the LNA and the image-reject down-converter

SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := lna_match_in lna_stage1 lna_stage2 lna_mirror1 lna_mirror2 lna_match_out
IRM_CELLS := irm_rf_in irm_mixer irm_lo_in irm_lo_poly irm_lo_buf irm_if_poly irm_if_buf irm_bias
LNA_NETLISTS := $(CELLS:%=build/xschem/%.spice)
NETLISTS := $(LNA_NETLISTS) $(IRM_CELLS:%=build/xschem/%.spice)
BENCHES := sparam noise tran core_dc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlists lvs-netlist layout extracted picture sim check test signoff supply-check \
    p1db-sweep model-records overdrive-sweep bias-sweep coil-sweep mismatch-sweep plots touchstone venv readback views clean
.DELETE_ON_ERROR:

all: netlists layout

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, and keeps its undo files in memory so
# that several netlisters can run at once. It exits 0 on a hollow schematic or
# a missing symbol, so the netlist itself is checked too.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) build/xschem/home/.xschem
	HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x -r --rcfile xschem/xschemrc \
	    --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# core schematic for LVS and extraction: the leaves under lna_core
lvs-netlist: build/lvs/lna_core.spice

build/lvs/lna_core.spice: $(LNA_NETLISTS) spice/lna_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# drawn core and its LEF abstract, from the kit's PCells
layout: build/gds/lna_core.gds build/lef/lna_core.lef

# The kit's PCell library writes and deletes fixed file names in the temporary
# folder, so two builds at once (the fault copies of a sign-off run) break each
# other unless each has a folder of its own.
build/gds/lna_core.gds build/lef/lna_core.lef &: layout/lna_core.py
	@mkdir -p build/gds/tmp
	TMPDIR=$(CURDIR)/build/gds/tmp KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/lna_core.py > build/gds/lna_core.log 2>&1 || { cat build/gds/lna_core.log; exit 1; }
	@for view in build/gds/lna_core.gds build/lef/lna_core.lef; do test -s $$view || { echo "$$view: not written"; exit 1; }; done

# extracted core for runs by hand (signoff extracts its own)
extracted: build/extracted/lna_core.spice build/extracted/lna_core.names

build/extracted/lna_core.spice: build/gds/lna_core.gds build/lvs/lna_core.spice signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core

# schematic names of the extracted devices, for the noise shares
build/extracted/lna_core.names: build/extracted/lna_core.spice build/lvs/lna_core.spice tools/device_names.tcl
	tclsh tools/device_names.tcl $(word 1,$^) $(word 2,$^) $@

# picture of the drawn core for the README (committed)
picture: doc/lna_core_layout.png

doc/lna_core_layout.png: build/gds/lna_core.gds layout/picture.py
	@mkdir -p build/gds/tmp
	TMPDIR=$(CURDIR)/build/gds/tmp KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/picture.py

sim: extracted
	tclsh tools/sim_typical.tcl $(BENCHES)

test:
	tclsh tests/measure_test.tcl
	tclsh tests/fit_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/touchstone_test.tcl
	tclsh tests/irm_measure_test.tcl
	tclsh tests/irm_noise_test.tcl

signoff: netlists lvs-netlist layout extracted
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

check: netlists test signoff readback
	@echo "== signoff/pending"
	@cat signoff/pending

# Touchstone files with noise parameters, every corner and mode
touchstone: extracted
	tclsh tools/views.tcl touchstone

# scikit-rf for the read-back, in a virtual environment under build/
venv: build/venv/installed

build/venv/installed:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check scikit-rf==2.3.0
	touch $@

# typical, hot and cold Touchstone files of each mode read back by scikit-rf
readback: touchstone venv
	tclsh tools/views.tcl readback

# every view of the macro in build/views, with a manifest
views: layout extracted touchstone
	tclsh tools/views.tcl views

# S21 with VCC ideal against the real supply network, within 0.1 dB
supply-check: extracted
	@mkdir -p build/sim/supply_check
	cp $(KIT_SPICEINIT) build/sim/supply_check/.spiceinit
	rm -f build/sim/supply_check/sparam_ideal_vcc.raw
	cd build/sim/supply_check && ngspice -b ../../../benches/sparam_ideal_vcc.spice > run.log 2>&1
	tclsh tools/sim_typical.tcl sparam > /dev/null
	@tclsh benches/measure.tcl sparam build/sim/sparam/sparam.raw > build/sim/supply_check/real.txt
	@tclsh benches/measure.tcl sparam build/sim/supply_check/sparam_ideal_vcc.raw > build/sim/supply_check/ideal.txt
	@join <(grep '^s21_' build/sim/supply_check/real.txt | sort) <(grep '^s21_' build/sim/supply_check/ideal.txt | sort) | \
	    awk '{ shift = $$3 - $$5; if (shift < 0) shift = -shift; worst = shift > worst ? shift : worst; \
	        printf "%-12s real %8.3f dB  VCC ideal %8.3f dB  shift %.3f dB\n", $$1, $$3, $$5, shift } \
	        END { if (NR != 4) { print "supply-check: S21 figures missing"; exit 1 } \
	            printf "largest shift %.3f dB (at most 0.1)\n", worst; exit worst > 0.1 }'

# model's input P1dB against a 1 dB drive sweep on the transistors, at tt and
# fast_cold, failing over 0.5 dB
p1db-sweep: extracted
	tclsh tools/records.tcl sweep

# model fitted at every corner, with its AM-AM and AM-PM curves
model-records: extracted
	tclsh tools/records.tcl model

# overdrive burst from -20 to 0 dBm at tt, fast_cold and slow_cold
overdrive-sweep: extracted
	tclsh tools/records.tcl overdrive

# both references from 0.5 to 1.5 times nominal at three corners, the
# low-gain pair of the lowgain_ rows (or LOWGAIN="IB1_UA IB2_UA" for a trial),
# then IB1 alone from 250 to 600 uA with IB2 at nominal
bias-sweep: extracted
	tclsh tools/records.tcl bias $(LOWGAIN)
	tclsh tools/records.tcl bias-ib1

# each coil's scale, Q, own capacitance and DC share alone at five corners
coil-sweep: extracted
	tclsh tools/records.tcl coils

# 200 fixed-seed mismatch samples of sparam and noise at slow_hbt_fast_rc_hot,
# every device varying and then one device group at a time
mismatch-sweep: extracted
	tclsh tools/mismatch_sweep.tcl

# datasheet curves (committed), from Debian's gnuplot-nox, and the bias, IB1
# and coil plots from the records of their sweeps
plots: model-records
	@command -v gnuplot > /dev/null || { apt-get update && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends gnuplot-nox; }
	tclsh tools/records.tcl plots $(LOWGAIN)

clean:
	rm -rf build
