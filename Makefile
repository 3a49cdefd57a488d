SHELL := /bin/bash
PYTHON ?= python3
KITS := sky130 sg13g2
CELLS := delay_stage delay_bias
NETLISTS := delay_stage delay_bias delay_line
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TIMEFORMAT := cpu %U s user, %S s sys, wall %R s

.PHONY: all gds netlist test pytest signoff wiring sizing lock-table clean

all: gds netlist

gds:
	$(foreach kit,$(KITS),$(PYTHON) -m bandspread build --kit $(kit) $(CELLS) &&) true

netlist:
	$(foreach kit,$(KITS),$(PYTHON) -m bandspread netlist --kit $(kit) $(NETLISTS) &&) true

test: pytest signoff

pytest:
	@echo "== pytest"
	@time $(PYTHON) -m pytest -q tests

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		time signoff run $$config > build/signoff-$$(basename $$config .toml).txt 2>&1; \
		tail -n 40 build/signoff-$$(basename $$config .toml).txt; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).txt); \
		case "$$verdict" in \
			"SIGNOFF PASS "*|"SIGNOFF OPEN "*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
		echo "== stretch rows of $$config"; \
		$(PYTHON) -m bandspread.stretch build/signoff/$$(basename $$config .toml)/report.json \
			--pending signoff/pending || status=1; \
	done; \
	exit $$status

wiring: all
	$(foreach kit,$(KITS),signoff extract signoff/delay_line_$(kit).toml delay_stage && \
		$(PYTHON) -m bandspread.wiring --kit $(kit) build/extracted/delay_stage.spice &&) true

sizing:
	$(foreach kit,$(KITS),$(PYTHON) -m bandspread.sizing --kit $(kit) --jobs 4 &&) true

# the first table came from the schematic; on the extracted line use LOCK_TABLE_FLAGS=
LOCK_TABLE_FLAGS ?= --schematic

lock-table: netlist
	@time $(PYTHON) -m bandspread.lock_table $(LOCK_TABLE_FLAGS)

clean:
	rm -rf build
