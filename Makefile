PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3

.PHONY: all sequencer setup test pytest signoff results clean-sequencer layout layout-png extracted macro model model-records datasheet \
	em-venv em-segment em em-leads wiring-inductance wide-spacing
.DELETE_ON_ERROR:

all: sequencer layout macro extracted

# sequencer: RTL through the kit's stock OpenROAD flow (flow/giastep_seq), the routed design
# written by OpenROAD's write_cdl in the kit's pin order with its supplies as ports

sequencer: build/giastep_seq.sp

SEQ_FLOW = $(wildcard flow/giastep_seq/*)

build/giastep_seq.sp: rtl/giastep_seq.sv $(SEQ_FLOW) scripts/seq_flow.sh scripts/seq_figures.py
	rm -rf build/seq_flow
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) sh scripts/seq_flow.sh build/seq_flow $@

clean-sequencer:
	rm -rf build/seq_flow build/giastep_seq.sp


# layout: the drawn core, every device size read from the cell files

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE_CELLS = $(addprefix circuits/,bt8.sp pi4.sp pi2.sp sh1.sp sh05.sp drv.sp drvf.sp)

layout: build/gds/core.gds build/gds/lines.gds build/gds/ronref.gds

build/gds/core.gds: layout/core.py $(CORE_CELLS)
	$(KLAYOUT) -r layout/core.py

# ronref, the constant-Ron gate-rail generator, every device size read from its cell file
build/gds/ronref.gds: layout/ronref.py circuits/ronref.sp
	$(KLAYOUT) -r layout/ronref.py

# the inductors L1..L5 in the core's coordinates, sizes from circuits/lines.sp; also writes the leads
# alone (build/gds/lines_leads.gds) and each lead's length (build/gds/lines_leads.csv)
build/gds/lines.gds: layout/lines.py layout/inductance.py circuits/lines.sp build/gds/core.gds
	$(KLAYOUT) -r layout/lines.py

# macro: the core, the lines, ronref and the routed sequencer placed, wired and pinned (layout/macro.py),
# with the view without spirals for Magic (build/gds/giastep_noind.gds) and the LEF abstract
# (build/macro/giastep.lef). The sequencer's GDS is the flow's own 6_final.gds, the kit's cells merged.

SEQ_RESULTS = build/seq_flow/results/ihp-sg13g2/giastep_seq/base

macro: build/gds/giastep.gds

build/gds/giastep.gds: layout/macro.py build/gds/core.gds build/gds/lines.gds build/gds/ronref.gds build/gds/giastep_seq.gds
	$(KLAYOUT) -r layout/macro.py

build/gds/giastep_seq.gds: build/giastep_seq.sp
	@mkdir -p build/gds
	PDK_ROOT=$(PDK_ROOT) $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/giastep_seq/config.mk \
		WORK_HOME=$(CURDIR)/build/seq_flow FLOW_VARIANT=base NUM_CORES=2 $(CURDIR)/$(SEQ_RESULTS)/6_final.gds \
		>> build/seq_flow/flow.log 2>&1 || { tail -n 30 build/seq_flow/flow.log; exit 1; }
	cp $(SEQ_RESULTS)/6_final.gds $@

# the extracted views for the whole-circuit benches and the macro
extracted: build/extracted/core_merged.spice build/extracted/lines_own.spice build/extracted/ronref.spice \
	build/extracted/giastep_own.spice

# the core's: Magic's netlist (signoff extract) with each transistor's fingers merged into one
# device, as in the schematic
build/extracted/core_merged.spice: build/gds/core.gds scripts/merge_fingers.py $(CORE_CELLS)
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/merge_fingers.py build/extracted/core.spice -o $@

# ronref's extracted view, Magic's netlist with the schematic's net names
build/extracted/ronref.spice: build/gds/ronref.gds circuits/ronref.sp
	signoff extract signoff/ronref.toml ronref

# the inductors' extracted view, the project's own (Magic cannot extract a spiral): lines.sp's inductor2
# devices, the leads' resistance from their drawn lengths and Magic's capacitance of the leads alone
build/extracted/lines_own.spice: build/gds/lines.gds scripts/lines_netlist.py scripts/spice_text.py circuits/lines.sp circuits/lines_leads.sp \
		layout/lines_leads.toml
	signoff extract layout/lines_leads.toml lines_leads
	$(PYTHON) scripts/lines_netlist.py --lines circuits/lines.sp --leads build/extracted/lines_leads.spice \
		--table build/gds/lines_leads.csv -o $@

# the macro's extracted view, the project's own (Magic cannot extract a spiral): Magic's extraction of the
# macro without its spirals, fingers merged, and the lines' inductor2 devices with their leads
build/extracted/giastep_own.spice: build/gds/giastep.gds build/extracted/lines_own.spice scripts/macro_netlist.py scripts/spice_text.py \
		scripts/merge_fingers.py circuits/giastep_noind.sp layout/macro_parts.toml
	signoff extract layout/macro_parts.toml giastep_noind
	$(PYTHON) scripts/merge_fingers.py build/extracted/giastep_noind.spice -o build/extracted/giastep_noind_merged.spice
	$(PYTHON) scripts/macro_netlist.py --schematic circuits/giastep.sp --noind build/extracted/giastep_noind_merged.spice \
		--lines build/extracted/lines_own.spice -o $@

layout-png: doc/core_layout.png doc/lines_layout.png doc/ronref_layout.png doc/macro_layout.png

doc/core_layout.png: build/gds/core.gds layout/png.py
	$(KLAYOUT) -rd only=core -r layout/png.py

doc/lines_layout.png: build/gds/core.gds build/gds/lines.gds layout/png.py
	$(KLAYOUT) -rd only=lines -r layout/png.py

doc/ronref_layout.png: build/gds/ronref.gds layout/png.py
	$(KLAYOUT) -rd only=ronref -r layout/png.py

doc/macro_layout.png: build/gds/giastep.gds layout/png.py
	$(KLAYOUT) -rd only=macro -r layout/png.py

# model: the cells simulated at one corner by the model bench and cascaded into every state
# (make model CORNER=ss_hot); model-records is model, then the linearity and the step error at
# every frequency. Each step keeps its log in build/model/CORNER (model.log, records.log), failures
# too, and fails the make when it fails.

CORNER ?= tt
MODEL_OUT = build/model/$(CORNER)
MODEL_RUN = $(MODEL_OUT)/signoff/spec/model/$(CORNER)
MODEL_SIM = signoff sim signoff/giastep.toml model --corner $(CORNER) --out $(MODEL_OUT)/signoff
MODEL_REPORT = $(PYTHON) -m model.report

# $(call logged,LOG,COMMANDS): the commands' output and exit status in the file LOG, then printed
logged = @mkdir -p $(dir $(1)); status=0; { $(2); } > $(1) 2>&1 || status=$$?; \
	echo "exit $$status" >> $(1); cat $(1); exit $$status

model: all
	$(call logged,$(MODEL_OUT)/model.log,$(MODEL_SIM) && $(MODEL_REPORT) products $(MODEL_RUN) $(MODEL_OUT))

model-records: model
	$(call logged,$(MODEL_OUT)/records.log,$(MODEL_REPORT) records $(MODEL_RUN) $(MODEL_OUT))

# datasheet: the plots in doc/ from the model at three corners and the last sign-off run's wake
# waveform (make test or make results first)

datasheet: all
	@test -d build/signoff/giastep/spec/wake/tt || \
		{ echo "datasheet: no wake run in build/signoff/giastep: run make results first"; exit 1; }
	for corner in tt ss_hot ff_cold; do $(MAKE) model-records CORNER=$$corner || exit 1; done
	$(PYTHON) scripts/datasheet.py --model build/model --signoff build/signoff/giastep --out doc
	$(MAKE) layout-png

# set-up: the packages that the build, the benches and the tests use (ORFS runs its stages
# under GNU time and reads its variables with PyYAML; the model uses scikit-rf, the inductor fit scipy)

APT_PACKAGES = make patch rsync time
PIP_PACKAGES = numpy scipy pytest pyyaml scikit-rf matplotlib

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PIP_PACKAGES)

# tests: the post-processing and build scripts, then the whole sign-off

test: all pytest wide-spacing signoff

pytest: macro
	$(PYTHON) -m pytest -q tests

# wide-spacing: the kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) without shielding on
# the drawn blocks and the macro, which the kit's deck as signoff runs it reports none of
# (signoff/pending, drc-wide-spacing; scripts/wide_spacing.py)
DRAWN_GDS = core lines ronref giastep

wide-spacing: all
	@status=0; for g in $(DRAWN_GDS); do $(PYTHON) scripts/wide_spacing.py build/gds/$$g.gds || status=1; done; exit $$status

# every configuration at once, each printed whole when all are done: the core's steps at ss_cold
# alone take nine minutes on one core (design notes), which the whole circuit's benches fill
signoff: all
	@mkdir -p build/signoff-logs; rm -f build/signoff-logs/*; pids=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		log=build/signoff-logs/$$(basename $$config .toml).log; \
		{ signoff run $$config > $$log 2>&1; echo "exit $$?" >> $$log; } & pids="$$pids $$!"; \
	done; \
	wait $$pids; status=0; \
	for log in build/signoff-logs/*.log; do \
		sed '$$d' $$log; tail -n 1 $$log | grep -qx "exit 0" || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

results: all
	signoff run signoff/giastep.toml
	cat build/signoff/giastep/spec/table.md

# em-segment: L and R an um of the core's RF line pair from one Palace run of a straight segment
# (layout/segment.py, modelled by gds2palace with its SG13G2_FEM_200um.xml stack), outside CI.
# Palace and gds2palace live in a venv in build/; the log is build/em/em-segment.log, failures too.
# Ports at x 1 and 199 um: 198 um port to port.

EM_VENV = build/em-venv
EM_NP ?= 3
EM_CELL ?= 2

em-venv: $(EM_VENV)/bin/palace

$(EM_VENV)/bin/palace:
	$(PYTHON) -m venv $(EM_VENV)
	$(EM_VENV)/bin/pip install -q --disable-pip-version-check palace-solver gds2palace

em-segment: $(EM_VENV)/bin/palace
	@mkdir -p build/em
	@status=0; { $(KLAYOUT) -r layout/segment.py && \
		(cd build/em && rm -rf segment && ../em-venv/bin/python ../../scripts/em_segment.py segment.gds segment --cell $(EM_CELL)) && \
		(cd build/em/segment && /usr/bin/time -f "palace: %e s wall, %U s user, %M kB peak" ../../em-venv/bin/palace -np $(EM_NP) config.json) && \
		$(PYTHON) scripts/line_lr.py build/em/segment/output/segment/port-S.csv --length 198; } \
		> build/em/em-segment.log 2>&1 || status=$$?; \
		echo "exit $$status" >> build/em/em-segment.log; grep -E "^ *[0-9.]+ +[-0-9.]+ +[-0-9.]+ +[-0-9.]+$$|_per_um|palace:|exit" build/em/em-segment.log; exit $$status

# em: the inductor2 model's coefficients from Palace runs of the PCell alone (layout/inductor_em.py
# draws each size of scripts/inductor_sizes.py, scripts/em_inductor.py models it with gds2palace),
# fitted by scripts/inductor_fit.py into circuits/inductor2_fit.inc; also the smallest convergence
# check (one size with the edge mesh halved) and the P and N pair's coupling. Outside CI, one Palace run
# at a time on EM_NP processes; a run that is solved is not run again (rm -rf build/em/NAME). Each run's
# log is build/em/NAME.log; the fit's and the times' log is build/em/em.log, failures too.

EM_NAMES := $(shell $(PYTHON) scripts/inductor_sizes.py)
EM_FINE := $(shell $(PYTHON) scripts/inductor_sizes.py --convergence)
EM_RUNS = $(EM_NAMES) pair $(EM_FINE)-fine
EM_ARGS_$(EM_FINE)-fine = --cell 2
EM_ARGS_pair = --ports 2
EM_TIME = /usr/bin/time -f "palace $$run: %e s wall, %U s user, %S s system, %M kB peak"

em: $(EM_VENV)/bin/palace
	$(call logged,build/em/em.log,$(MAKE) --no-print-directory $(EM_RUNS:%=build/em/%/solved) && \
		grep -h "^palace " $(EM_RUNS:%=build/em/%.log) && \
		$(PYTHON) scripts/inductor_fit.py $(EM_NAMES:%=build/em/%) --fine build/em/$(EM_FINE)-fine --pair build/em/pair \
			--plot doc/inductor_em.png)

build/em/inductor/drawn: layout/inductor_em.py scripts/inductor_sizes.py
	$(KLAYOUT) -r layout/inductor_em.py
	touch $@

build/em/%/solved: build/em/inductor/drawn scripts/em_inductor.py
	@run=$*; gds=$${run%-fine}; rm -rf build/em/$$run; status=0; \
	{ (cd build/em && ../em-venv/bin/python ../../scripts/em_inductor.py inductor/$$gds.gds $$run --name $$gds $(EM_ARGS_$*)) && \
	  (cd build/em/$$run && $(EM_TIME) ../../em-venv/bin/palace -np $(EM_NP) config.json); } \
		> build/em/$$run.log 2>&1 || status=$$?; \
	echo "exit $$status" >> build/em/$$run.log; tail -n 3 build/em/$$run.log; \
	test $$status = 0 && touch $@

# em-leads: the leads' inductance estimates checked by Palace runs: L2 and L4 of the p line with their
# drawn leads (layout/lead_em.py cuts each from build/gds/lines.gds), a port between its two lead ends,
# against the inductor2 model's spiral plus layout/lines.py's lead estimates (scripts/lead_check.py).
# Outside CI; each log is build/em/leads/NAME.log, failures too (make -j2 em-leads runs both at once).
EM_LEADS = l2p l4p

em-leads: $(EM_LEADS:%=build/em/leads/%.checked)
	@for n in $(EM_LEADS); do sed -n '/^lead_check/,$$p' build/em/leads/$$n.log; grep "palace:" build/em/leads/$$n.log; done

build/em/leads/%.checked: $(EM_VENV)/bin/palace build/gds/lines.gds scripts/lead_check.py
	@mkdir -p build/em/leads; n=$*; rm -f $@; status=0; \
	{ $(KLAYOUT) -rd name=$${n%p} -r layout/lead_em.py && \
		(cd build/em/leads && rm -rf $$n && ../../em-venv/bin/python ../../../scripts/em_inductor.py $$n.gds $$n --name $$n) && \
		(cd build/em/leads/$$n && /usr/bin/time -f "palace: %e s wall, %U s user, %M kB peak" ../../../em-venv/bin/palace -np $(EM_NP) config.json) && \
		$(PYTHON) scripts/lead_check.py build/em/leads/$$n/output/$$n/port-S.csv --table build/gds/lines_leads.csv --instance x$$n; } \
		> build/em/leads/$$n.log 2>&1 || status=$$?; \
		echo "exit $$status" >> build/em/leads/$$n.log; test $$status = 0 && touch $@

# wiring-inductance: the extracted core with a series L at every top-metal RF segment
# (scripts/wiring_inductance.py, WIRING_L overrides its L an um), and sparam, steps and func at ss_hot and
# ff_cold with and without it from a scratch configuration in build/wiring (scripts/wiring_trial.py).
# Outside CI; the log is build/wiring/wiring-inductance.log.

WIRING_L ?=
WIRING_CORNERS ?= ss_hot,ff_cold

wiring-inductance: all
	$(call logged,build/wiring/wiring-inductance.log,$(PYTHON) scripts/wiring_inductance.py build/extracted/core_merged.spice \
		-o build/wiring/core_l.spice $(if $(WIRING_L),--l-per-um $(WIRING_L)) && \
		$(PYTHON) scripts/wiring_trial.py build/wiring/core_l.spice build/wiring --corners $(WIRING_CORNERS))
