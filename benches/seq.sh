#!/usr/bin/env bash
# seq: the sequencer's logic bench (signoff bench "seq", and `make seq-test`).
#
# Builds rtl/alder_seq.sv and tests/seq_tb.sv from source with Icarus
# (iverilog -g2012) into $SIGNOFF_DIR (build/rtl when run by hand), runs the
# self-checking bench with its reset test (instance b: EN never low, a supply
# ramp with RDY late) and prints the bench's figures
#     failures = N
#     unknown_outputs = N
# which the locked rows seq_bench and seq_unknown judge. The bench's check
# messages go to stderr and to seq_tb.log in the same folder.
#
# Exit status: 0 when the bench ran to its end and printed both figures,
# whatever their values (the rows judge them); non-zero when it cannot run:
# a missing tool, a build error, a crash, the time-out below, or an end
# without both figures. With --gate (make seq-test) a figure other than 0
# exits non-zero too.
#
# Starts in the project's root (signoff starts every command there).

set -u

gate=0
[ "${1:-}" = "--gate" ] && gate=1

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
LIMIT_S=120       # the bench runs about 3100 clocks, well under a second

out=${SIGNOFF_DIR:-build/rtl}

for tool in "$IVERILOG" "$VVP" timeout; do
    command -v "$tool" >/dev/null 2>&1 || { echo "seq: missing tool: $tool" >&2; exit 127; }
done
mkdir -p "$out" || { echo "seq: cannot make $out" >&2; exit 2; }

vvpfile=$out/seq_tb.vvp
log=$out/seq_tb.log
rm -f "$vvpfile" "$log"

if ! "$IVERILOG" -g2012 -Wall -s seq_tb -o "$vvpfile" rtl/alder_seq.sv tests/seq_tb.sv >&2; then
    echo "seq: build of rtl/alder_seq.sv and tests/seq_tb.sv failed" >&2
    exit 2
fi

timeout "$LIMIT_S" "$VVP" -n "$vvpfile" > "$log" 2>&1
status=$?
grep -v -x -E '(failures|unknown_outputs) = [0-9]+' "$log" >&2

if [ "$status" -eq 124 ]; then
    echo "seq: the bench ran past its time-out of $LIMIT_S s" >&2
    exit 3
elif [ "$status" -ne 0 ]; then
    echo "seq: the bench stopped with status $status" >&2
    exit 4
fi

fail=$(grep -x -E 'failures = [0-9]+' "$log" | tail -n 1)
unk=$(grep -x -E 'unknown_outputs = [0-9]+' "$log" | tail -n 1)
if [ -z "$fail" ] || [ -z "$unk" ]; then
    echo "seq: the bench ended without printing both figures" >&2
    exit 5
fi
echo "$fail"
echo "$unk"

if [ "$gate" -eq 1 ] && { [ "$fail" != "failures = 0" ] || [ "$unk" != "unknown_outputs = 0" ]; }; then
    exit 1
fi
exit 0
