SHELL := /bin/bash
PYTHON ?= python3
KITS := sky130 sg13g2
CELLS := delay_stage delay_bias delay_line
NETLISTS := delay_stage delay_bias delay_line
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TIMEFORMAT := cpu %U s user, %S s sys, wall %R s

.PHONY: all gds netlist extracted test pytest signoff wiring sizing picture lock-table range-rc clean

all: gds netlist

gds:
	$(foreach kit,$(KITS),$(PYTHON) -m bandspread build --kit $(kit) $(CELLS) &&) true

netlist:
	$(foreach kit,$(KITS),$(PYTHON) -m bandspread netlist --kit $(kit) $(NETLISTS) &&) true

test: pytest signoff

pytest:
	@echo "== pytest"
	@time $(PYTHON) -m pytest -q tests

# the line as signoff's Magic extracts it with C only, each group of equal fingers merged into one device
extracted: all
	signoff extract signoff/delay_line_sky130.toml delay_line -D line_extracted=
	$(PYTHON) -m bandspread.netlist.fingers --kit sky130 build/extracted/delay_line.spice build/sky130/extracted/delay_line.spice

signoff: all extracted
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
		$(PYTHON) -m bandspread.checks.stretch build/signoff/$$(basename $$config .toml)/report.json \
			--pending signoff/pending || status=1; \
	done; \
	exit $$status

wiring: all
	$(foreach kit,$(KITS),signoff extract signoff/delay_line_$(kit).toml delay_stage && \
		$(PYTHON) -m bandspread.studies.wiring --kit $(kit) build/extracted/delay_stage.spice &&) true

picture: gds
	$(PYTHON) -m bandspread.layout.picture --kit sky130 build/sky130/gds/delay_line.gds doc/delay_line_sky130.png

sizing:
	$(foreach kit,$(KITS),$(PYTHON) -m bandspread.studies.sizing --kit $(kit) --jobs 4 &&) true

# the table comes from the extracted line; LOCK_TABLE_FLAGS=--schematic takes the schematic instead
LOCK_TABLE_FLAGS ?=

lock-table: extracted
	@time $(PYTHON) -m bandspread.bench.lock_table $(LOCK_TABLE_FLAGS)

# the range bench on the line's RC extraction at the SS low-supply corners, a study outside CI
range-rc: all
	signoff extract signoff/delay_line_sky130.toml delay_line -D line_extracted= -D line_parasitics=rc \
		--to build/sky130/extracted-rc
	signoff sim signoff/delay_line_sky130.toml range --corner ss_n40C_1v62,ss_125C_1v62 -j 2 --out build/signoff/range-rc \
		-D line_extracted=build/sky130/extracted-rc/delay_line.spice -D line_parasitics=rc

clean:
	rm -rf build
