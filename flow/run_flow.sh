#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

fail() {
	echo "run_flow: $*" >&2
	exit 1
}

# Prints the single numeric value of KEY in a flat ORFS metrics file.
metric() {
	[ -f "$1" ] || fail "missing report $1"
	matches=$(grep -c "^[[:space:]]*\"$2\": " "$1" || true)
	[ "$matches" = 1 ] || fail "$2 found $matches times in $1"
	value=$(sed -n "s/^[[:space:]]*\"$2\": *\([^,]*\),\{0,1\}[[:space:]]*\$/\1/p" "$1")
	echo "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' ||
		fail "$2 is not a number in $1: '$value'"
	echo "$value"
}

# SETTINGS
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f rtl/selkie_vernier_ctrl.sv ] || fail "missing rtl/selkie_vernier_ctrl.sv"
base=${SIGNOFF_DIR:-$root/build/runs/flow}
mkdir -p "$base"
work=$(cd "$base" && pwd)/orfs

# FLOW
# Make runs from the work folder, so that nothing lands in FLOW_HOME or in the project.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
	WORK_HOME="$work" NUM_CORES=2 finish) >"$work/flow.log" 2>&1; then
	tail -n 20 "$work/flow.log" >&2
	fail "flow failed, see $work/flow.log"
fi

# FIGURES
logs=$work/logs/sky130hd/selkie_vernier_ctrl/base
setup=$(metric "$logs/6_report.json" finish__timing__setup__ws) || exit 1
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws) || exit 1
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell) || exit 1
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || exit 1

# Slack beyond a microsecond is the timer's value for no constrained path.
for slack in "$setup" "$hold"; do
	awk -v slack="$slack" 'BEGIN { exit !(slack > -1000 && slack < 1000) }' ||
		fail "no constrained path behind slack $slack"
done
echo "$violations" | grep -Eq '^[0-9]+$' || fail "violation count '$violations' is not a count"
echo "$cells" | grep -Eq '^[0-9]+$' || fail "cell count '$cells' is not a count"

# Slack is rounded down to 0.1 ps, so that rounding never lifts a negative slack to zero.
awk -v setup="$setup" -v hold="$hold" '
	function down(value, scaled) {
		scaled = int(value * 10000)
		if (scaled > value * 10000) scaled -= 1
		return scaled / 10000
	}
	BEGIN { printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", down(setup), down(hold) }'
echo "violations = $violations"
echo "cells = $cells"
