SHELL := /bin/bash
PYTHON ?= python3
KITS := sky130 sg13g2
CELLS := delay_stage delay_bias delay_line
NETLISTS := delay_stage delay_bias delay_line
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TIMEFORMAT := cpu %U s user, %S s sys, wall %R s

.PHONY: all gds netlist extracted rc-extracted rc-shares rc-check signoff-rc rc-record test pytest signoff wiring sizing picture lock-table noise-step jitter-check clean

all: gds netlist

gds:
	$(foreach kit,$(KITS),$(PYTHON) -m bandspread build --kit $(kit) $(CELLS) &&) true

netlist:
	$(foreach kit,$(KITS),$(PYTHON) -m bandspread netlist --kit $(kit) $(NETLISTS) &&) true

test: pytest rc-record signoff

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

# the trnoise step of the jitter bench: the noise_static bench at every corner for each step of the study's list
NOISE_JOBS ?= 4

noise-step: extracted
	@time $(PYTHON) -m bandspread.studies.noise_step --jobs $(NOISE_JOBS)

# the jitter bench at one corner against a second simulation on a deck of its own
JITTER_CORNER ?= tt_n40C_1v80

jitter-check: extracted
	@time $(PYTHON) -m bandspread.studies.jitter_check --corner $(JITTER_CORNER)

# the line as signoff's Magic extracts it with R and C, and reduced: a resistor below RC_FRACTION of the conductance
# at both its nodes dropped where the resistors kept join its ends
RC := build/sky130/extracted-rc
RC_FRACTION ?= 1e-3

rc-extracted: all
	signoff extract signoff/delay_line_sky130.toml delay_line -D line_extracted= -D line_parasitics=rc --to $(RC)
	$(PYTHON) -m bandspread.netlist.reduce --kit sky130 --fraction $(RC_FRACTION) $(RC)/delay_line.spice \
		$(RC)/delay_line.reduced.spice

# the whole sign-off of the SKY130 line on its reduced RC netlist, outside CI, and its record, which make test holds
# against the layout; the planted faults rebuild the RC netlist
JOBS ?= $(shell nproc)
RC_OUT := build/signoff-rc/delay_line_sky130
RC_RECORD := signoff/rc/delay_line_sky130.toml

# each line's RC record against its layout just built and the pending list (ER-1, ER-2)
rc-record: gds
	@echo "== RC acceptance records"
	@status=0; \
	for kit in $(KITS); do \
		$(PYTHON) -m bandspread.checks.rc_record check delay_line_$$kit signoff/rc/delay_line_$$kit.toml \
			build/$$kit/gds/delay_line.gds --pending signoff/pending --config signoff/delay_line_$$kit.toml || status=1; \
	done; \
	exit $$status

signoff-rc: rc-extracted
	@mkdir -p build/signoff-rc
	@echo "== signoff run signoff/delay_line_sky130.toml on $(RC)/delay_line.reduced.spice"
	@( time signoff run signoff/delay_line_sky130.toml -j $(JOBS) --out $(RC_OUT) -D line_parasitics=rc \
		-D line_extracted=$(RC)/delay_line.reduced.spice -D 'fault_build=make rc-extracted' ) \
		> build/signoff-rc/delay_line_sky130.txt 2>&1; \
	tail -n 40 build/signoff-rc/delay_line_sky130.txt
	$(PYTHON) -m bandspread.checks.rc_record write $(RC_OUT)/report.json build/signoff-rc/delay_line_sky130.txt \
		build/sky130/gds/delay_line.gds $(RC_RECORD)

# the three shares of the line's resistance at ss_n40C_1v62, each group of resistors shorted in the RC netlist
rc-shares: rc-extracted
	@time $(PYTHON) -m bandspread.studies.rc_line shares $(RC)/delay_line.spice --jobs 4

# the reduced RC netlist against the unreduced one at the top, the lock point and the bottom at ss_n40C_1v62
RC_LOCK ?= 0.8975

rc-check: rc-extracted
	@time $(PYTHON) -m bandspread.studies.rc_line check $(RC)/delay_line.spice $(RC)/delay_line.reduced.spice \
		--lock $(RC_LOCK) --jobs 6

clean:
	rm -rf build
