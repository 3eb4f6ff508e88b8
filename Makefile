CONFIG = signoff/guavox.toml
CORNER ?= tt
BENCHES = ac drift thd dr power op startup stability chan

PYTHON_EXE ?= python3

.PHONY: $(BENCHES) channel test check layout

# one bench at one corner, nominal devices: make thd CORNER=slow
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

channel:
	signoff sim $(CONFIG) chan --corner tt --samples 0

layout:
	$(PYTHON_EXE) layout/bp_core.py

test:
	python3 -m pytest -q -p no:cacheprovider tests

# the whole sign-off; SIGNOFF OPEN leaves the pending rows to read, FAIL and ERROR stop here
check: test layout
	signoff run signoff/bp_core.toml
	signoff run $(CONFIG); status=$$?; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; \
	exit $$status
