#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR/logic"
    rm -rf "$work"
    mkdir -p "$work" || exit 1
else
    work=$(mktemp -d "${TMPDIR:-/tmp}/ctrl_logic.XXXXXX") || exit 1
    trap 'rm -rf "$work"' EXIT
fi

fail() {
    echo "logic.sh: FAIL: $*" >&2
    exit 1
}

for tool in iverilog vvp verilator; do
    command -v "$tool" > /dev/null 2>&1 || fail "$tool is not on PATH"
done

sources=(tests/logic/tb_reset.sv rtl/ctrl.sv rtl/clock_gate.sv)
bench_sources=(tests/logic/tb_ctrl.sv model/iritxdac_model.sv rtl/ctrl.sv rtl/clock_gate.sv)
for file in "${sources[@]}" "${bench_sources[@]}"; do
    [ -f "$file" ] || fail "missing $file"
done

# bad bits of one run
tally() {
    local log=$1 line running stopped woke
    line=$(grep -E '^RESULT running=[0-9]+ stopped=[0-9]+ woke=[01]$' "$log" | tail -n 1)
    [ -n "$line" ] || fail "no RESULT line in $log"
    running=$(echo "$line" | sed -E 's/.*running=([0-9]+).*/\1/')
    stopped=$(echo "$line" | sed -E 's/.*stopped=([0-9]+).*/\1/')
    woke=$(echo "$line" | sed -E 's/.*woke=([01]).*/\1/')
    # Without a wake-up the clock-stopped check would prove nothing.
    [ "$woke" = 1 ] || fail "ctrl did not wake up with the code in $log"
    echo $((running + stopped))
}

total=0

# icarus, flops start unknown
iverilog -g2012 -o "$work/tb_iverilog" "${sources[@]}" > "$work/iverilog_compile.log" 2>&1 \
    || { cat "$work/iverilog_compile.log" >&2; fail "iverilog compile"; }
vvp -n "$work/tb_iverilog" > "$work/iverilog.log" 2>&1 \
    || { cat "$work/iverilog.log" >&2; fail "vvp run"; }
bad=$(tally "$work/iverilog.log") || exit 1
echo "icarus: $bad output bits not at the reset value" >&2
total=$((total + bad))

# verilator, flops start random
verilator --binary --timing -Wno-fatal --x-initial unique --top-module tb_reset \
    --Mdir "$work/verilator" -j 2 "${sources[@]}" > "$work/verilator_compile.log" 2>&1 \
    || { tail -n 30 "$work/verilator_compile.log" >&2; fail "verilator compile"; }
for seed in 1 2 3; do
    log="$work/verilator_seed$seed.log"
    "$work/verilator/Vtb_reset" +verilator+rand+reset+2 +verilator+seed+$seed > "$log" 2>&1 \
        || { cat "$log" >&2; fail "verilator run, seed $seed"; }
    bad=$(tally "$log") || exit 1
    echo "verilator seed $seed: $bad output bits not at the reset value" >&2
    total=$((total + bad))
done

# self-checking bench around the model, ideal elements
unit=7.84e-6
load=50
# below the bench's own count, to catch a run that skipped its checks
min_checks=5000

python3 - "$work/model_parameters.txt" "$unit" "$load" > "$work/parameters.log" 2>&1 << 'EOF' \
    || { cat "$work/parameters.log" >&2; fail "cannot write the model's parameters"; }
import sys
sys.path.insert(0, "model")
import bench
path, unit, load = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
bench.write_parameters(path, bench.ideal_parameters(unit, load, delay=0.1, tau=0.005))
EOF

# failures of one run; its RESULT line must be there exactly once
failures() {
    local log=$1 lines line checks
    lines=$(grep -c '^RESULT' "$log")
    [ "$lines" = 1 ] || fail "$lines RESULT lines in $log"
    line=$(grep -E '^RESULT failures=[0-9]+ checks=[0-9]+$' "$log")
    [ -n "$line" ] || fail "garbled RESULT line in $log"
    checks=$(echo "$line" | sed -E 's/.*checks=([0-9]+).*/\1/')
    [ "$checks" -ge "$min_checks" ] || fail "only $checks checks in $log, at least $min_checks expected"
    echo "$line" | sed -E 's/.*failures=([0-9]+).*/\1/'
}

bench_failures=0
plusargs=(+unit=$unit +load=$load)

# icarus
iverilog -g2012 -o "$work/bench_iverilog" "${bench_sources[@]}" > "$work/bench_iverilog_compile.log" 2>&1 \
    || { cat "$work/bench_iverilog_compile.log" >&2; fail "iverilog compile of the bench"; }
(cd "$work" && vvp -n bench_iverilog "${plusargs[@]}") > "$work/bench_iverilog.log" 2>&1 \
    || { cat "$work/bench_iverilog.log" >&2; fail "vvp run of the bench"; }
bad=$(failures "$work/bench_iverilog.log") || exit 1
grep '^FAIL' "$work/bench_iverilog.log" >&2
echo "icarus: $bad failures in the bench" >&2
bench_failures=$((bench_failures + bad))

# verilator
verilator --binary --timing -Wno-fatal --x-initial unique --top-module tb_ctrl \
    --Mdir "$work/verilator_bench" -j 2 "${bench_sources[@]}" > "$work/bench_verilator_compile.log" 2>&1 \
    || { tail -n 30 "$work/bench_verilator_compile.log" >&2; fail "verilator compile of the bench"; }
for seed in 1 2 3; do
    log="$work/bench_verilator_seed$seed.log"
    (cd "$work" && verilator_bench/Vtb_ctrl +verilator+rand+reset+2 +verilator+seed+$seed "${plusargs[@]}") > "$log" 2>&1 \
        || { cat "$log" >&2; fail "verilator run of the bench, seed $seed"; }
    bad=$(failures "$log") || exit 1
    grep '^FAIL' "$log" >&2
    echo "verilator seed $seed: $bad failures in the bench" >&2
    bench_failures=$((bench_failures + bad))
done

# CPU time of this bench for the CI time table: the shell, then its children
echo "logic.sh: CPU times, user and system, of the shell and then of its children:" >&2
times >&2

echo "unknown_outputs = $total"
echo "failures = $bench_failures"
