#!/usr/bin/env bash
# Kreslo sequencer benches
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build}/seq-bench"
rm -rf "$work"
mkdir -p "$work"
kit="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
rtl="rtl/kreslo_clock_gate.sv rtl/kreslo_seq.sv"
cells="$kit/verilog/sg13g2_udp.v $kit/verilog/sg13g2_stdcell.v"

# Synthesise onto the kit cells for the gate-level runs
echo "seq: synthesising kreslo_seq"
TMPDIR=/tmp SEQ_LIB="$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib" SEQ_OUT="$work" \
    yosys -q -l "$work/synth.log" -c scripts/seq_synth.tcl > /dev/null
gates="$work/kreslo_seq_gl.v"

# Compile and run one bench on one view, and add up its figure
declare -A total=([failures]=0 [unknown_outputs]=0)
run() {
    local top=$1 figure=$2 view=$3 design=$4
    shift 4
    local name="${top}_$view"
    echo "seq: compiling $top on the $view"
    # The kit's cell models draw a "sorry" for each edge-sensitive ifnone path; timing is off here
    if ! iverilog -g2012 -gno-specify -Wall -s "$top" -o "$work/$name.vvp" $design "$@" \
            > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "seq: error: $top did not compile on the $view" >&2
        exit 1
    fi
    grep -v "sorry: ifnone with an edge-sensitive path" "$work/$name.compile.log" || true
    echo "seq: running $top on the $view"
    vvp -n "$work/$name.vvp" > "$work/$name.log"
    grep -v -E "^$figure = |\\\$finish called" "$work/$name.log" || true
    local count
    count=$(sed -n -E "s/^$figure = ([0-9]+)$/\1/p" "$work/$name.log" | tail -n 1)
    if [ -z "$count" ]; then
        echo "seq: error: $top printed no $figure on the $view" >&2
        exit 1
    fi
    echo "seq: $top on the $view: $count $figure"
    total[$figure]=$(( total[$figure] + count ))
}

run kreslo_seq_tb failures RTL "$rtl" tb/kreslo_seq_model.sv tb/kreslo_seq_tb.sv
run kreslo_seq_tb failures netlist "$cells $gates" tb/kreslo_seq_model.sv tb/kreslo_seq_tb.sv
run kreslo_seq_reset_tb unknown_outputs RTL "$rtl" tb/kreslo_seq_reset_tb.sv
run kreslo_seq_reset_tb unknown_outputs netlist "$cells $gates" tb/kreslo_seq_reset_tb.sv

echo "failures = ${total[failures]}"
echo "unknown_outputs = ${total[unknown_outputs]}"
