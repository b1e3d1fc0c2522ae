PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB = $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE = $(STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: all sequencer setup test pytest signoff results clean-sequencer layout layout-png model model-records
.DELETE_ON_ERROR:

all: sequencer layout

# sequencer: RTL to kit cells to SPICE

sequencer: build/giastep_seq.sp

build/giastep_seq.v: rtl/giastep_seq.sv scripts/giastep_seq.tcl
	mkdir -p build
	TMPDIR=/tmp STDCELL_LIB=$(STDCELL_LIB) $(YOSYS) -q -l build/giastep_seq.yosys.log -c scripts/giastep_seq.tcl

build/giastep_seq.sp: build/giastep_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py build/giastep_seq.v --cells $(STDCELL_SPICE) \
		--top giastep_seq --ports "clk rst_n le pd code b" -o $@

clean-sequencer:
	rm -f build/giastep_seq.v build/giastep_seq.sp build/giastep_seq.yosys.log build/giastep_seq.stat.txt


# layout: the drawn core, every device size read from the cell files

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE_CELLS = $(addprefix circuits/,bt8.sp pi4.sp pi2.sp sh1.sp sh05.sp drv.sp drvf.sp)

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py $(CORE_CELLS)
	$(KLAYOUT) -r layout/core.py

layout-png: doc/core_layout.png

doc/core_layout.png: build/gds/core.gds layout/png.py
	$(KLAYOUT) -r layout/png.py

# model: the cells simulated at one corner by the model bench and cascaded into every state
# (make model CORNER=ss_hot); model-records adds the linearity and the step error at every
# frequency. Each keeps its log in build/model/CORNER, failures too.

CORNER ?= tt
MODEL_OUT = build/model/$(CORNER)
MODEL_RUN = $(MODEL_OUT)/signoff/spec/model/$(CORNER)
MODEL_SIM = signoff sim signoff/giastep.toml model --corner $(CORNER) --out $(MODEL_OUT)/signoff
MODEL_REPORT = $(PYTHON) -m model.report

model: all
	@mkdir -p $(MODEL_OUT)
	@status=0; { $(MODEL_SIM) && $(MODEL_REPORT) products $(MODEL_RUN) $(MODEL_OUT); } \
		> $(MODEL_OUT)/model.log 2>&1 || status=$$?; \
		echo "exit $$status" >> $(MODEL_OUT)/model.log; cat $(MODEL_OUT)/model.log; exit $$status

model-records: all
	@mkdir -p $(MODEL_OUT)
	@status=0; { $(MODEL_SIM) && $(MODEL_REPORT) products $(MODEL_RUN) $(MODEL_OUT) && \
		$(MODEL_REPORT) records $(MODEL_RUN) $(MODEL_OUT); } > $(MODEL_OUT)/records.log 2>&1 || status=$$?; \
		echo "exit $$status" >> $(MODEL_OUT)/records.log; cat $(MODEL_OUT)/records.log; exit $$status

# set-up: the packages that the build, the benches and the tests use

APT_PACKAGES = make patch rsync
PIP_PACKAGES = numpy pytest scikit-rf

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PACKAGES)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PIP_PACKAGES)

# tests: the post-processing and build scripts, then the whole sign-off

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

results: all
	signoff run signoff/giastep.toml
	cat build/signoff/giastep/spec/table.md
