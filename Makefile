# ============================================================================
# Makefile    Build, test and sign-off of the HANDAS amplitude stage
# ============================================================================

PDK_ROOT     ?= /opt/pdk
export PDK   := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SPICEINIT    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

CELLS    := dca_unit dca_switch
BENCHES  := swing ac dnl dnlrf offset step supply burst leak
BENCH    ?= swing

.PHONY: all layout stimulus envelope gmid test signoff sim studies clean

all: layout stimulus envelope gmid

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/draw.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd cell=$* -rd output=build/gds -r layout/draw.py

# ----------------------------------------------------------------------------
# Bench stimulus
# ----------------------------------------------------------------------------
# The committed copies under bench/stimulus must equal these (signoff rebuilt).

stimulus: build/stimulus/step.spice

build/stimulus/step.spice: bench/stimulus.tcl
	tclsh bench/stimulus.tcl build/stimulus

# ----------------------------------------------------------------------------
# Envelope study
# ----------------------------------------------------------------------------
# The committed envelope/tau_min.spice and envelope/results.txt must equal
# these (signoff rebuilt).

envelope: build/envelope/tau_min.spice

build/envelope/tau_min.spice: envelope/study.tcl envelope/envelope.tcl envelope/channels.txt
	tclsh envelope/study.tcl envelope/channels.txt build/envelope

# ----------------------------------------------------------------------------
# Device tables and matching fit
# ----------------------------------------------------------------------------
# The committed gmid/pelgrom.txt and gmid/summary.txt must equal these
# (signoff rebuilt).  JOBS ngspice runs go at once, one thread each.

JOBS ?= 2

gmid: build/gmid/summary.txt

build/gmid/summary.txt: gmid/build.tcl gmid/gmid.tcl signoff/dca.limits.toml
	tclsh gmid/build.tcl -root $(PDK_ROOT) -kit $(PDK) -limits signoff/dca.limits.toml -jobs $(JOBS) build/gmid

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: envelope gmid
	tclsh tests/all.tcl
	python3 envelope/fft_check.py build/envelope/spectrum_*.txt
	tclsh gmid/check.tcl -root $(PDK_ROOT) -kit $(PDK) build/gmid

signoff: all
	signoff run signoff/dca.toml

# ----------------------------------------------------------------------------
# Stand-alone bench run at one corner
# ----------------------------------------------------------------------------
# make sim BENCH=step CORNER=ss_cold [NETLIST=...] [PARAMS=vx=0.29] writes
# its deck and data to build/sim/BENCH/CORNER and prints the figures.

CORNER   ?= tt
NETLIST  ?= netlist/dca.spice
PARAMS   ?=
TAG      ?= $(CORNER)
MEASURED := swing ac dnl dnlrf step leak wake
RUN      := build/sim/$(BENCH)/$(TAG)

sim: stimulus
	rm -rf $(RUN)
	tclsh bench/deck.tcl $(BENCH) $(CORNER) $(RUN) $(NETLIST) $(PARAMS)
	cp $(SPICEINIT) $(RUN)/.spiceinit
	echo "set num_threads=1" >> $(RUN)/.spiceinit
	cd $(RUN) && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1
	grep -E '^[a-z0-9_]+ *= ' $(RUN)/run.log || true
	$(if $(filter $(BENCH),$(MEASURED)),tclsh bench/measure.tcl $(BENCH) -dir $(RUN) $(if $(filter step,$(BENCH)),-taumin envelope/tau_min.spice))

# ----------------------------------------------------------------------------
# Studies for doc/first_cut.rst, run outside CI
# ----------------------------------------------------------------------------

CORNERS    := tt ss ff ff_hot ss_cold ff_hot_low
CROSSINGS  := sf_low_hot sf_low_cold sf_high_hot sf_high_cold fs_low_hot fs_low_cold fs_high_hot fs_high_cold
STUDY      := build/study

$(STUDY)/dca_noneut.spice: netlist/dca.spice netlist/dca_unit.spice netlist/dca_switch.spice
	mkdir -p $(STUDY)
	cp netlist/dca_unit.spice netlist/dca_switch.spice $(STUDY)/
	grep -v '^XMNT[PN] ' netlist/dca.spice > $@

studies: $(STUDY)/dca_noneut.spice
	for corner in $(CORNERS); do $(MAKE) -s sim BENCH=levels CORNER=$$corner; done
	$(MAKE) -s sim BENCH=wake
	$(MAKE) -s sim BENCH=driver
	$(MAKE) -s sim BENCH=dnlrf NETLIST=$(STUDY)/dca_noneut.spice TAG=noneut
	$(MAKE) -s sim BENCH=leak NETLIST=$(STUDY)/dca_noneut.spice TAG=noneut
	for corner in ss_cold ff_hot_low; do for vx in 0.29 0.31; do \
	    $(MAKE) -s sim BENCH=step CORNER=$$corner PARAMS=vx=$$vx TAG=$$corner-vx$$vx; done; done
	for corner in $(CROSSINGS); do for bench in step swing; do \
	    $(MAKE) -s sim BENCH=$$bench CORNER=$$corner; done; done

clean:
	rm -rf build
