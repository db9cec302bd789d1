#!/bin/sh
set -eu

if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "SIGNOFF_DIR is not set" >&2
    exit 1
fi

iverilog -g2012 -Wall -s sequencer_tb -o "$SIGNOFF_DIR/sequencer_tb.vvp" \
    rtl/sequencer.sv benches/sequencer_tb.sv
iverilog -g2012 -Wall -s sequencer_reset_tb -o "$SIGNOFF_DIR/sequencer_reset_tb.vvp" \
    rtl/sequencer.sv benches/sequencer_reset_tb.sv

cd "$SIGNOFF_DIR"

run() {
    if ! vvp -n "$1.vvp" > "$1.log" 2>&1; then
        cat "$1.log" >&2
        echo "$1: vvp failed" >&2
        exit 1
    fi
}

# exactly one line NAME = COUNT, echoed as the figure
figure() {
    lines=$(grep -c -E "^$1( |=|$)" "$2.log" || true)
    if [ "$lines" != 1 ]; then
        echo "$2: $lines lines of $1, expected one" >&2
        exit 1
    fi
    value=$(sed -n -E "s/^$1 = ([0-9]+)$/\1/p" "$2.log")
    if [ -z "$value" ]; then
        echo "$2: cannot parse: $(grep -E "^$1( |=|$)" "$2.log")" >&2
        exit 1
    fi
    echo "$1 = $value"
}

run sequencer_tb
run sequencer_reset_tb

grep -E "^(fail|unknown) at " sequencer_tb.log sequencer_reset_tb.log >&2 || true

bench_failures=$(figure failures sequencer_tb | sed 's/.* = //')
reset_failures=$(figure reset_failures sequencer_reset_tb | sed 's/.* = //')
echo "bench_failures = $bench_failures"
echo "reset_failures = $reset_failures"
echo "failures = $((bench_failures + reset_failures))"
figure codes_checked sequencer_tb
figure unknown_outputs sequencer_reset_tb
