CONFIG = signoff/guavox.toml
CROSSINGS = crossings/guavox.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES = ac codes drift budget thd dr power op startup leak stability chan modes codes4k drift4k thd4k dr4k sleep

PYTHON_EXE ?= python3

.PHONY: $(BENCHES) setup channel test layout picture check crossings

# tools and packages; pip leaves installed pins alone, so this is quick after the first time
setup:
	@command -v patch >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y patch; }
	@$(PYTHON) -m pip --version >/dev/null 2>&1 || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y python3-pip; }
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check --root-user-action=ignore -q -r requirements.txt
	@command -v iverilog >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y iverilog; }
	@for tool in ngspice signoff iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; \
	done
	@[ -f "$${FLOW_HOME}/Makefile" ] || { echo "error: FLOW_HOME does not hold the stock OpenROAD flow" >&2; exit 1; }
	@[ -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "error: no ihp-sg13g2 kit under PDK_ROOT" >&2; exit 1; }

# one bench at one corner, nominal devices: make thd CORNER=slow
# every bench simulates the drawn core, and the channel run loads its code through the routed register
$(BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

chan channel: flow

channel: setup layout
	signoff sim $(CONFIG) chan --corner tt --samples 0

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# drawn filter core, build/gds/bp_core.gds
layout:
	$(PYTHON_EXE) layout/bp_core.py

# doc/bp_core_layout.png, committed with its generator
picture: layout
	$(PYTHON_EXE) layout/picture.py

# the whole sign-off; SIGNOFF OPEN leaves the pending rows to read, FAIL and ERROR stop here
# the drawn core first, then the channel; both always run
# the flow comes first because the flow bench reads its reports and the channel run its netlist
check: test layout flow
	signoff run signoff/bp_core.toml; core=$$?; \
	signoff run $(CONFIG); channel=$$?; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; \
	[ $$core -eq 0 ] && [ $$channel -eq 0 ]

# each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.md
crossings: setup
	$(PYTHON) crossings/run.py $(CROSSINGS) doc/crossings.md

# datasheet curves in doc/ from a finished sign-off run, committed with doc/curves.py
# the bank placement plot needs the model bench's centres.txt, and the target fails without it
.PHONY: datasheet
datasheet: RUN ?= build/signoff/guavox
datasheet: setup
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check --root-user-action=ignore -q -r requirements-doc.txt
	$(PYTHON) doc/curves.py $(RUN)

# model bench at one corner: make model CORNER=slow
.PHONY: model model-params
model: setup layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# model/tt.params, slow.params and fast.params for the logic bench, from the model bench at each corner
# run it on a committed checkout, because each file names the commit of its run
model-params: setup layout
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 2
	for corner in tt slow fast; do \
	  $(PYTHON) model/run_params.py build/signoff/guavox.sim.model/spec/model/$$corner || exit 1; \
	done

# trim register through the stock flow into build/flow, with its spice view build/flow/trim_reg.sp
.PHONY: flow trim-spice
flow: setup
	bash flow/run.sh

# the spice view shifted, loaded and reset at tt; about 10 minutes on one core
trim-spice: flow
	bash flow/spice_check.sh
