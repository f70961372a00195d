#!/usr/bin/env bash
# Decoder cosimulation build
set -euo pipefail

fail() {
    echo "build_cosim: $*" >&2
    exit 1
}

# Show the end of a log under the failure line
show_tail() {
    tail -n 20 "$1" | sed 's/^/build_cosim:   /' >&2
}

rtl_dir="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
source_file="$rtl_dir/mode_decoder.v"
deck="$rtl_dir/cosim_smoke.sp"
build_dir="${1:-build/rtl}"

# Check the tools and inputs
for tool in ngspice verilator; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -f "$source_file" ] || fail "no decoder source at $source_file"
[ -f "$deck" ] || fail "no smoke deck at $deck"

# Find vlnggen beside ngspice
# NGSPICE_SCRIPTS replaces the scripts folder, which only the tests need, to
# point at an empty folder or past a stub ngspice.
scripts_dir="${NGSPICE_SCRIPTS:-$(dirname "$(command -v ngspice)")/../share/ngspice/scripts}"
vlnggen="$scripts_dir/vlnggen"
[ -f "$vlnggen" ] || fail "no vlnggen script at $vlnggen"

# Clear the old outputs
mkdir -p "$build_dir"
build_dir="$(cd "$build_dir" && pwd)"
build_log="$build_dir/vlnggen.log"
smoke_log="$build_dir/cosim_smoke.log"
rm -rf "$build_dir/mode_decoder.so" "$build_dir/mode_decoder_obj_dir" "$build_log" "$smoke_log"

# Build the shared library
# vlnggen quits with exit 0 when Verilator or the compiler fails, so only the
# library itself shows that the build worked.
echo "build_cosim: running vlnggen on $source_file in $build_dir"
start=$SECONDS
status=0
(cd "$build_dir" && ngspice "$vlnggen" "$source_file") < /dev/null > "$build_log" 2>&1 || status=$?
if [ "$status" -ne 0 ] || [ ! -f "$build_dir/mode_decoder.so" ]; then
    echo "build_cosim: vlnggen wrote no mode_decoder.so (exit $status), last lines of $build_log:" >&2
    show_tail "$build_log"
    exit 1
fi
echo "build_cosim: built mode_decoder.so in $((SECONDS - start)) s"

# Run the smoke deck
echo "build_cosim: running $(basename "$deck")"
status=0
(cd "$build_dir" && ngspice -b "$deck") < /dev/null > "$smoke_log" 2>&1 || status=$?

# Check that d_cosim took the library
# ngspice runs on with the enables at zero when the library does not load, so
# look for its messages before the exit code.
missing="$(grep -m 1 -e "Unknown model type d_cosim" -e "unable to find definition of model decoder" \
    -e "d_cosim failed to load" "$smoke_log" || true)"
if [ -n "$missing" ]; then
    fail "ngspice could not run the decoder under d_cosim ($(echo "$missing" | sed 's/^ *//')), see $smoke_log"
fi
if [ "$status" -ne 0 ]; then
    echo "build_cosim: ngspice exited $status on the smoke deck, last lines of $smoke_log:" >&2
    show_tail "$smoke_log"
    exit 1
fi

# Turn one printed level into a bit
# A level between the bridge thresholds is undecided and fails.
read_bit() {
    local name="level_$1" value
    value="$(sed -n "s/^$name *= *\([^ ]*\) *\$/\1/p" "$smoke_log" | tail -n 1)"
    [ -n "$value" ] || fail "no $name in $smoke_log"
    [[ "$value" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "$name is not a number ($value) in $smoke_log"
    awk -v level="$value" -v name="$name" 'BEGIN {
        if (level >= 2.3) { print 1 } else if (level <= 1.0) { print 0 }
        else { print "build_cosim: " name " = " level " V is between the thresholds" > "/dev/stderr"; exit 1 }
    }' || exit 1
}

# Read the six enables
# Take one bit per assignment so that set -e sees each failure.
got=""
for name in a2 a1 a0 b2 b1 b0; do
    bit="$(read_bit "$name")"
    got="$got$bit"
done
got_a="${got:0:3}"
got_b="${got:3:3}"

# Compare with code 7 on path A
if [ "$got_a" != 111 ] || [ "$got_b" != 000 ]; then
    fail "smoke deck read en_a=$got_a en_b=$got_b after code 7 on path A, expected en_a=111 en_b=000"
fi
echo "build_cosim: smoke deck read en_a=$got_a en_b=$got_b after code 7 on path A"
