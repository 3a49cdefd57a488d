#!/bin/bash
# time step study of the lock bench: one control voltage, the figures at each max step (ps)
# usage: benches/step_study.sh RUN_FOLDER CONTROL STEP...   with RUN_FOLDER a lock run of signoff sim
set -euo pipefail
source=$1
control=$2
shift 2
corner=$(basename "$source")
for file in header.spice cells.spice; do
	[ -f "$source/$file" ] || { echo "no $source/$file" >&2; exit 1; }
done
spiceinit=$(dirname "$(dirname "$(dirname "$source")")")/spice
[ -f "$spiceinit/.spiceinit" ] || { echo "no $spiceinit/.spiceinit" >&2; exit 1; }
read -r vdd temp process < <(python3 - "$corner" <<'PY'
import sys, tomllib
for corner in tomllib.load(open("signoff/delay_line_sky130.limits.toml", "rb"))["corner"]:
    if corner["name"] == sys.argv[1]:
        print(corner["vdd"], corner["temp"], corner["process"])
PY
)
for step in "$@"; do
	folder=build/step-study/$corner/step_$step
	mkdir -p "$folder"
	cp "$source/header.spice" "$source/cells.spice" "$folder/"
	SPICE_USERINIT_DIR=$spiceinit SIGNOFF_CORNER=$corner SIGNOFF_DIR=$PWD/$folder SIGNOFF_HEADER=$PWD/$folder/header.spice \
		SIGNOFF_NETLIST=$PWD/$folder/cells.spice SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_PROCESS=$process \
		SIGNOFF_FCLK=500000000.0 SIGNOFF_CTRL_MARGIN=0.2 SIGNOFF_TAP_LOAD=5e-15 \
		python3 -m bandspread.bench lock --control "$control" --max-step "${step}e-12" > "$folder/figures.txt" \
		2> "$folder/stderr.txt"
	echo "step $step ps: $(grep -c tap_error_pct "$folder/figures.txt") tap errors, $(tail -n 1 "$folder/stderr.txt")"
done
