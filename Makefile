# ============================================================================
# Makefile    Build, test and sign-off of the HANDAS amplitude stage
# ============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SPICEINIT    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

CELLS    := dca_unit dca_switch
BENCHES  := swing ac dnl dnlrf offset step supply burst leak
BENCH    ?= swing

.PHONY: all layout stimulus envelope gmid test signoff sim studies dnl-compare dnl-split method-compare attempt shares topology-a ideal-driver power-down clean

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
# make sim BENCH=step CORNER=ss_cold [NETLIST=...] [PARAMS=vx=0.29] [SEED=3]
# writes its deck and data to build/sim/BENCH/TAG and prints the figures.

CORNER   ?= tt
NETLIST  ?= netlist/dca.spice
PARAMS   ?=
SEED     ?=
TAG      ?= $(CORNER)$(if $(SEED),_sample_$(SEED))
MEASURED := swing ac dnl dnl_carrier dnlrf step leak wake burst loop startup
RUN      := build/sim/$(BENCH)/$(TAG)

sim: stimulus
	rm -rf $(RUN)
	tclsh bench/deck.tcl $(BENCH) $(CORNER) $(RUN) $(NETLIST) $(PARAMS) $(if $(SEED),seed=$(SEED))
	cp $(SPICEINIT) $(RUN)/.spiceinit
	echo "set num_threads=1" >> $(RUN)/.spiceinit
	cd $(RUN) && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1
	grep -E '^[a-z0-9_]+ *= ' $(RUN)/run.log || true
	$(if $(filter $(BENCH),$(MEASURED)),tclsh bench/measure.tcl $(BENCH) -dir $(RUN) $(if $(filter step,$(BENCH)),-taumin envelope/tau_min.spice))

# ----------------------------------------------------------------------------
# Studies for doc/first_cut.rst, run outside CI
# ----------------------------------------------------------------------------

# ATTEMPT=N takes the netlist of attempt N of the second cut
# (doc/settling_attempts.rst) and keeps its runs apart.

CORNERS    := tt ss ff ff_hot ss_cold ff_hot_low
CROSSINGS  := sf_low_hot sf_low_cold sf_high_hot sf_high_cold fs_low_hot fs_low_cold fs_high_hot fs_high_cold
ATTEMPT    ?=
NETDIR     := $(if $(ATTEMPT),netlist/attempts/$(ATTEMPT),netlist)
STUDY      := build/study$(if $(ATTEMPT),/attempt_$(ATTEMPT))
PREFIX     := $(if $(ATTEMPT),attempt$(ATTEMPT)_)

$(STUDY)/dca_noneut.spice: netlist/dca.spice netlist/dca_unit.spice netlist/dca_switch.spice
	mkdir -p $(STUDY)
	cp netlist/dca_unit.spice netlist/dca_switch.spice $(STUDY)/
	grep -v '^XMNT[PN] ' netlist/dca.spice > $@

studies: $(STUDY)/dca_noneut.spice
	for corner in $(CORNERS); do $(MAKE) -s sim BENCH=levels CORNER=$$corner; done
	$(MAKE) -s sim BENCH=wake
	$(MAKE) -s sim BENCH=dnlrf NETLIST=$(STUDY)/dca_noneut.spice TAG=noneut
	$(MAKE) -s sim BENCH=leak NETLIST=$(STUDY)/dca_noneut.spice TAG=noneut
	for corner in ss_cold ff_hot_low; do for vx in 0.29 0.31; do \
	    $(MAKE) -s sim BENCH=step CORNER=$$corner PARAMS=vx=$$vx TAG=$$corner-vx$$vx; done; done
	for corner in $(CROSSINGS); do for bench in step swing; do \
	    $(MAKE) -s sim BENCH=$$bench CORNER=$$corner; done; done

# ----------------------------------------------------------------------------
# Carrier DNL studies for doc/first_cut.rst, run outside CI
# ----------------------------------------------------------------------------
# dnl-compare runs the sampled DNL bench and the 4 GHz corner bench on the
# same samples, and dnl-split runs the sampled bench with the mismatch of
# one device group switched off (mm_ok=0) at a time, the units (with the
# bias reference's), the pair, the switches and all other devices, and with
# the mismatch of every device but one group switched off.  A device without
# mismatch draws no random numbers, so a dummy tied to VSS follows each one
# and draws them, and every other device keeps its sample's values.  Run
# them with -j.

COMPARE_CORNERS := tt ff_hot_low
COMPARE_SAMPLES := 1 2 3
SPLIT_SAMPLES   := $(shell seq 1 40)
SPLIT_GROUPS    := units pair switches others all_but_units all_but_pair all_but_switches
DNL_STUDY       := $(STUDY)/dnl

# Each group's edits are FILE:MODE=NAMES.  devices= switches the named
# devices off, others= all devices but the named ones.
EXACT_units            := dca_unit:devices=XM1
EXACT_pair             := dca:devices=XMP,XMN
EXACT_switches         := dca_switch:devices=XMTAIL,XMDUMP
EXACT_others           := dca:others=XMP,XMN
EXACT_all_but_units    := dca:others=NONE dca_switch:others=NONE
EXACT_all_but_pair     := dca:others=XMP,XMN dca_unit:others=NONE dca_switch:others=NONE
EXACT_all_but_switches := dca:others=NONE dca_unit:others=NONE
EXACT                  := awk -v mode="$$mode" -v names="$$names" \
    'BEGIN { gsub(/,/, "|", names); pattern = "^(" names ")$$" } \
     { model = 0; for (i = 2; i <= NF; i++) if ($$i ~ /^(sg13_|rppd$$)/) { model = i; break } } \
     model && ((mode == "devices") == ($$1 ~ pattern)) { \
         print $$0 " mm_ok=0"; $$1 = $$1 "D"; for (i = 2; i < model; i++) $$i = "VSS"; print; next } \
     { print }'

$(STUDY)/exact_%/dca.spice: $(NETDIR)/dca.spice $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice
	mkdir -p $(@D)
	cp $^ $(@D)/
	for edit in $(EXACT_$*); do \
	    file=$${edit%%:*} && setting=$${edit#*:} && mode=$${setting%%=*} && names=$${setting#*=} && \
	    $(EXACT) $(NETDIR)/$$file.spice > $(@D)/$$file.spice || exit 1; done

define compare_run
$(DNL_STUDY)/$(1)_$(2)_$(3).txt:
	mkdir -p $(DNL_STUDY)
	$(MAKE) -s sim BENCH=$(1) CORNER=$(2) SEED=$(3) > $$@.part
	mv $$@.part $$@
endef
$(foreach bench,dnlrf dnl_carrier,$(foreach corner,$(COMPARE_CORNERS),$(foreach seed,$(COMPARE_SAMPLES),\
    $(eval $(call compare_run,$(bench),$(corner),$(seed))))))

define split_run
$(DNL_STUDY)/$(1)_$(2).txt: $(if $(filter all,$(1)),,$(STUDY)/exact_$(1)/dca.spice)
	mkdir -p $(DNL_STUDY)
	$(MAKE) -s sim BENCH=dnl_carrier SEED=$(2) TAG=$(PREFIX)$(1)_sample_$(2) \
	    NETLIST=$(if $(filter all,$(1)),$(NETDIR)/dca.spice,$(STUDY)/exact_$(1)/dca.spice) > $$@.part
	mv $$@.part $$@
endef
$(foreach group,all $(SPLIT_GROUPS),$(foreach seed,$(SPLIT_SAMPLES),$(eval $(call split_run,$(group),$(seed)))))

dnl-compare: $(foreach bench,dnlrf dnl_carrier,$(foreach corner,$(COMPARE_CORNERS),$(foreach seed,$(COMPARE_SAMPLES),$(DNL_STUDY)/$(bench)_$(corner)_$(seed).txt)))
	tclsh bench/dnl_study.tcl compare $(DNL_STUDY)

dnl-split: $(foreach group,all $(SPLIT_GROUPS),$(foreach seed,$(SPLIT_SAMPLES),$(DNL_STUDY)/$(group)_$(seed).txt))
	tclsh bench/dnl_study.tcl split $(DNL_STUDY)

# ----------------------------------------------------------------------------
# DNL methods against the ones that they replaced, run outside CI
# ----------------------------------------------------------------------------
# make -j7 method-compare runs the carrier DNL (dnl_carrier.sp against
# dnl_carrier_fine.sp) and the static sweep (dnl.sp against
# dnl_whole_codes.sp) on three samples at three corners, and the static
# sweep at every corner, each under GNU time, and prints the table of
# doc/third_cut.rst section 7.

METHODS        := $(STUDY)/methods
METHOD_CORNERS := tt ss ff_hot_low
BEFORE_carrier := dnl_carrier_fine
AFTER_carrier  := dnl_carrier
BEFORE_static  := dnl_whole_codes
AFTER_static   := dnl
METHOD_RUNS    := $(foreach corner,$(METHOD_CORNERS),$(foreach seed,$(COMPARE_SAMPLES),carrier:$(corner):$(seed) static:$(corner):$(seed))) \
                  $(foreach corner,$(CORNERS),static:$(corner):)

# A run is KIND:CORNER:SEED, with no seed at a corner.
method_kind   = $(word 1,$(subst :, ,$(1)))
method_corner = $(word 2,$(subst :, ,$(1)))
method_seed   = $(word 3,$(subst :, ,$(1)))
method_tag    = $(call method_corner,$(1))$(if $(call method_seed,$(1)),_sample_$(call method_seed,$(1)))
method_file   = $(METHODS)/$(2)_$(call method_kind,$(1))_$(call method_tag,$(1)).txt

define method_run
$(call method_file,$(1),$(2)):
	mkdir -p $(METHODS)
	/usr/bin/time -f 'user_s = %U\nsystem_s = %S' -o $$@.time \
	    $(MAKE) -s sim BENCH=$(3) CORNER=$(call method_corner,$(1)) $(if $(call method_seed,$(1)),SEED=$(call method_seed,$(1))) \
	    TAG=$(PREFIX)method_$(call method_tag,$(1)) > /dev/null
	{ echo "folder = build/sim/$(3)/$(PREFIX)method_$(call method_tag,$(1))"; cat $$@.time; } > $$@.part
	mv $$@.part $$@
endef
$(foreach run,$(METHOD_RUNS),\
    $(eval $(call method_run,$(run),before,$(BEFORE_$(call method_kind,$(run))))) \
    $(eval $(call method_run,$(run),after,$(AFTER_$(call method_kind,$(run))))))

method-compare: $(foreach run,$(METHOD_RUNS),$(call method_file,$(run),before) $(call method_file,$(run),after))
	tclsh bench/method_study.tcl $(METHODS)

# ----------------------------------------------------------------------------
# Attempts of the second and third cuts, run outside CI
# ----------------------------------------------------------------------------
# make -j6 attempt ATTEMPT=N runs attempt N through the corner benches and
# the carrier DNL at tt and ff_hot, with the tt samples split by the device
# group whose mismatch alone is kept.  The attempts of the third cut (5 on)
# name bit 7's tail-switch gate GT, so their step runs also save the gates.

GATES           := $(if $(filter 1 2 3 4,$(ATTEMPT)),,step_gates)
ATTEMPT_BENCHES := step burst swing ac supply leak levels $(GATES)
ATTEMPT_GROUPS  := all_but_units all_but_pair all_but_switches

define corner_run
$(STUDY)/corners/$(1)_$(2).txt:
	mkdir -p $(STUDY)/corners
	$(MAKE) -s sim BENCH=$(1) CORNER=$(2) NETLIST=$(NETDIR)/dca.spice TAG=$(PREFIX)$(2) > $$@.part
	mv $$@.part $$@
endef
$(foreach bench,$(ATTEMPT_BENCHES),$(foreach corner,$(CORNERS),$(eval $(call corner_run,$(bench),$(corner)))))

define hot_run
$(DNL_STUDY)/ff_hot_$(1).txt:
	mkdir -p $(DNL_STUDY)
	$(MAKE) -s sim BENCH=dnl_carrier CORNER=ff_hot SEED=$(1) NETLIST=$(NETDIR)/dca.spice \
	    TAG=$(PREFIX)ff_hot_sample_$(1) > $$@.part
	mv $$@.part $$@
endef
$(foreach seed,$(SPLIT_SAMPLES),$(eval $(call hot_run,$(seed))))

attempt: $(foreach bench,$(ATTEMPT_BENCHES),$(foreach corner,$(CORNERS),$(STUDY)/corners/$(bench)_$(corner).txt)) \
         $(foreach group,all $(ATTEMPT_GROUPS),$(foreach seed,$(SPLIT_SAMPLES),$(DNL_STUDY)/$(group)_$(seed).txt)) \
         $(foreach seed,$(SPLIT_SAMPLES),$(DNL_STUDY)/ff_hot_$(seed).txt)
	tclsh bench/attempt_study.tcl $(STUDY)

# ----------------------------------------------------------------------------
# Time shares of the chosen cut, run outside CI
# ----------------------------------------------------------------------------
# The probe without the units' drain capacitance copies each unit's current
# from a replica held at 0.35 V into its drain node, so the drain node keeps
# only the switches' capacitance.

$(STUDY)/ideal_units/dca.spice: $(NETDIR)/dca.spice $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	sed -E 's/^XU( +)X( +)NBIAS VSS( +)dca_unit( +)m=\{weight\}$$/XU XR NBIAS VSS dca_unit m={weight}\nVXR XR VSS 0.35\nFU X VSS VXR -1/' \
	    $(NETDIR)/dca.spice > $@
	grep -q "^FU X VSS VXR -1" $@

shares: $(STUDY)/ideal_units/dca.spice
	for corner in tt ss_cold; do \
	    $(MAKE) -s sim BENCH=step CORNER=$$corner NETLIST=$(NETDIR)/dca.spice TAG=$(PREFIX)shares_$$corner > /dev/null && \
	    $(MAKE) -s sim BENCH=step CORNER=$$corner NETLIST=$(STUDY)/ideal_units/dca.spice TAG=$(PREFIX)ideal_units_$$corner > /dev/null && \
	    echo "$$corner" && tclsh bench/settle_study.tcl build/sim/step/$(PREFIX)shares_$$corner -margin 20 && \
	    echo "$$corner, ideal units" && tclsh bench/settle_study.tcl build/sim/step/$(PREFIX)ideal_units_$$corner -margin 20 \
	    || exit 1; done

# ----------------------------------------------------------------------------
# Topology A from the chosen cut, run outside CI
# ----------------------------------------------------------------------------
# The eight segment tails tied into one make the single pair of topology A
# with its whole array and all clamps on one tail.

$(STUDY)/topology_a/dca.spice: $(NETDIR)/dca.spice $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	sed -E 's/ TAIL[0-7] / TAIL /' $(NETDIR)/dca.spice > $@

topology-a: $(STUDY)/topology_a/dca.spice
	for corner in tt ss_cold; do \
	    $(MAKE) -s sim BENCH=step CORNER=$$corner NETLIST=$(STUDY)/topology_a/dca.spice TAG=$(PREFIX)topology_a_$$corner; done

# ----------------------------------------------------------------------------
# Ideal driver on the chosen cut, run outside CI
# ----------------------------------------------------------------------------
# The bit slice of netlist/probes/ideal_driver.spice replaces the cut's own,
# so the gates follow the pin after a fixed delay and draw no charge.  The
# second netlist also replaces the clamp source by an ideal one.

$(STUDY)/ideal_driver/dca.spice: $(NETDIR)/dca.spice $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice netlist/probes/ideal_driver.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	awk '/^\.subckt dca_bit / { skip = 1; while ((getline line < "netlist/probes/ideal_driver.spice") > 0) print line; next } \
	     skip && /^\.ends dca_bit/ { skip = 0; next } !skip' $(NETDIR)/dca.spice > $@
	grep -q "^BGT " $@

$(STUDY)/ideal_clamp/dca.spice: $(STUDY)/ideal_driver/dca.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	sed -E 's/^XCLS .*/BCLS   VCLAMP VSS V = v(VDDH) - v(VX)/' $< > $@
	grep -q "^BCLS " $@

ideal-driver: $(STUDY)/ideal_driver/dca.spice $(STUDY)/ideal_clamp/dca.spice
	for corner in $(CORNERS); do \
	    $(MAKE) -s sim BENCH=step_gates CORNER=$$corner NETLIST=$(STUDY)/ideal_driver/dca.spice \
	        TAG=$(PREFIX)ideal_driver_$$corner > /dev/null || exit 1; \
	    $(MAKE) -s sim BENCH=step_gates CORNER=$$corner NETLIST=$(STUDY)/ideal_clamp/dca.spice \
	        TAG=$(PREFIX)ideal_clamp_$$corner > /dev/null || exit 1; \
	    echo "$$corner, ideal driver" && tclsh bench/settle_study.tcl build/sim/step_gates/$(PREFIX)ideal_driver_$$corner -margin 20 && \
	    echo "$$corner, ideal driver and clamp source" && tclsh bench/settle_study.tcl build/sim/step_gates/$(PREFIX)ideal_clamp_$$corner -margin 20 \
	    || exit 1; done

# ----------------------------------------------------------------------------
# Power-down, wake-up and the bias loop, run outside CI
# ----------------------------------------------------------------------------
# make -j6 power-down runs the wake, loop and start-up benches at the
# corners and the probes that find the causes of the wake-up effects.  The
# loop netlist breaks the bias loop at the follower's gate with a series
# source, which sees a gate on one side and the 6 pF reference node on the
# other, so the return ratio needs no correction.  The probes hold the
# header on, put the thin-oxide MOS capacitor back on the reference node,
# the 1/1 um isolation switch back in the bias, or both as in the third
# cut before.  The leakage of the held nodes is read at tt and ff_hot with
# each node at its level in power-down, and the clamp source through entry
# at tt.

POWER        := $(STUDY)/power
START_STATES := 1 2
PROBES       := header_on mos_reference long_switch before
HOLD_tt      := PARAMS="hold_reference=0.842 hold_bias=0.324"
HOLD_ff_hot  := PARAMS="hold_reference=0.696 hold_bias=0.258"

$(POWER)/loop/dca.spice: $(NETDIR)/dca.spice $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	sed -E -e 's/^XMFB( +)VDDH( +)IBIAS NREF /XMFB\1VDDH\2NIG   NREF /' \
	    -e '/^XMFB /a VBRK   NIG   IBIAS dc 0 ac 1' $(NETDIR)/dca.spice > $@
	grep -q "^XMFB .* NIG " $@ && grep -q "^VBRK " $@

$(POWER)/header_on/dca.spice: $(NETDIR)/dca.spice $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	sed -E 's/^XMHDR( +)VDDH( +)PD( +)VDD /XMHDR\1VDDH\2VSS\3VDD /' $(NETDIR)/dca.spice > $@
	grep -q "^XMHDR .* VSS " $@

$(POWER)/mos_reference/dca.spice: $(NETDIR)/dca.spice $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	sed -E 's/^XCNI .*/XCNI   VSS   IBIAS VSS  VSS  sg13_lv_nmos w=10u l=10u ng=1 m=5/' $(NETDIR)/dca.spice > $@
	grep -q "^XCNI .*sg13_lv_nmos" $@

$(POWER)/long_switch/dca.spice: $(NETDIR)/dca.spice $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	sed -E 's/^(XMISO .*) w=[0-9.]+u +l=[0-9.]+u /\1 w=1u l=1u /' $(NETDIR)/dca.spice > $@
	grep -q "^XMISO .* w=1u l=1u " $@

$(POWER)/before/dca.spice: $(POWER)/mos_reference/dca.spice
	mkdir -p $(@D)
	cp $(NETDIR)/dca_unit.spice $(NETDIR)/dca_switch.spice $(@D)/
	sed -E 's/^(XMISO .*) w=[0-9.]+u +l=[0-9.]+u /\1 w=1u l=1u /' $< > $@
	grep -q "^XMISO .* w=1u l=1u " $@ && grep -q "^XCNI .*sg13_lv_nmos" $@

define power_run
$(POWER)/$(1)_$(3).txt: $(4)
	mkdir -p $(POWER)
	$(MAKE) -s sim BENCH=$(2) CORNER=$(3) NETLIST=$(or $(4),$(NETDIR)/dca.spice) \
	    TAG=$(PREFIX)$(1)_$(3) $(5) > $$@.part
	mv $$@.part $$@
endef
$(foreach corner,$(CORNERS),\
    $(eval $(call power_run,wake,wake,$(corner),,)) \
    $(eval $(call power_run,loop,loop,$(corner),$(POWER)/loop/dca.spice,)) \
    $(foreach state,$(START_STATES),$(eval $(call power_run,startup_$(state),startup,$(corner),,PARAMS=state=$(state)))) \
    $(foreach probe,$(PROBES),$(eval $(call power_run,wake_$(probe),wake,$(corner),$(POWER)/$(probe)/dca.spice,))))
$(eval $(call power_run,clamp_entry,clamp_entry,tt,,))
$(foreach corner,tt ff_hot,\
    $(eval $(call power_run,hold_leak,hold_leak,$(corner),,$(HOLD_$(corner)))) \
    $(eval $(call power_run,hold_leak_mos_reference,hold_leak,$(corner),$(POWER)/mos_reference/dca.spice,$(HOLD_$(corner)))))

power-down: $(foreach corner,$(CORNERS),$(POWER)/wake_$(corner).txt $(POWER)/loop_$(corner).txt \
                $(foreach state,$(START_STATES),$(POWER)/startup_$(state)_$(corner).txt) \
                $(foreach probe,$(PROBES),$(POWER)/wake_$(probe)_$(corner).txt)) \
            $(foreach corner,tt ff_hot,$(POWER)/hold_leak_$(corner).txt $(POWER)/hold_leak_mos_reference_$(corner).txt) \
            $(POWER)/clamp_entry_tt.txt
	tclsh bench/power_study.tcl $(POWER) $(CORNERS)

clean:
	rm -rf build
