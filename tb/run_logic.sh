#!/bin/sh
# Run one Icarus testbench and print its figure only from a run that ended whole.
# Usage: tb/run_logic.sh FIGURE TOP SOURCE... [+PLUSARG...]
set -u

if [ $# -lt 3 ]; then
    echo "usage: $0 FIGURE TOP SOURCE... [+PLUSARG...]" >&2
    exit 2
fi
figure=$1
top=$2
shift 2

if [ -z "${SIGNOFF_DIR:-}" ] || [ ! -d "$SIGNOFF_DIR" ]; then
    echo "error: SIGNOFF_DIR must name the run folder" >&2
    exit 1
fi

# Arguments that start with + go to the simulation. Both lists are split on spaces, so no
# source path or plusarg may hold one.
sources=
plusargs=
for argument in "$@"; do
    case $argument in
        +*) plusargs="$plusargs $argument" ;;
        *)
            if [ ! -f "$argument" ]; then
                echo "error: $argument is missing" >&2
                exit 1
            fi
            sources="$sources $argument"
            ;;
    esac
done
if [ -z "$sources" ]; then
    echo "error: no source to compile" >&2
    exit 1
fi

image="$SIGNOFF_DIR/$top.vvp"
log="$SIGNOFF_DIR/$top.log"
rm -f "$image" "$log"

# Compile
if ! iverilog -g2012 -Wall -s "$top" -o "$image" $sources; then
    echo "error: $top did not compile" >&2
    exit 1
fi

# Simulate
vvp -n "$image" $plusargs >"$log" 2>&1
status=$?

# The figure must be printed once, as the last line. Anything else is a run that
# stopped early, and its log goes to stderr without the figure.
pattern="^$figure = [0-9][0-9]*\$"
count=$(grep -c "$pattern" "$log")
last=$(tail -n 1 "$log")
if [ "$status" -ne 0 ] || [ "$count" -ne 1 ] || ! printf '%s\n' "$last" | grep -q "$pattern"; then
    grep -v "$pattern" "$log" >&2
    echo "error: $top ended without its final line '$figure = N' (vvp exit $status)" >&2
    exit 1
fi
cat "$log"
