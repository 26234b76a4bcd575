#!/usr/bin/env bash
# Writes doc/results/extract.txt: the report of a cold bin/epcrit extract run from an
# empty ledger, followed by the timing of that run, of a warm rerun, and of the same
# decks and fit jobs run bare under xargs. Usage: doc/results/extract_timing.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/../.."
jobs=${1:-8}
build=$(mktemp -d)
trap 'rm -rf "$build"' EXIT
export EPCRIT_BUILD=$build

# TIMED RUNS
run() {
    /usr/bin/time -f "%e %U %S" -o "$build/$1.time" bin/epcrit extract --jobs "$jobs" > "$build/$1.out" 2>&1 || true
    read -r wall user system < "$build/$1.time"
    awk -v w="$wall" -v u="$user" -v s="$system" 'BEGIN {printf "%s %.0f\n", w, u + s}'
}
read -r cold_wall cold_core <<< "$(run cold)"
report=$(sed -n 's/^report: //p' "$build/cold.out")
[ -f "$report" ] || { echo "the cold run wrote no report" >&2; cat "$build/cold.out" >&2; exit 1; }
read -r warm_wall warm_core <<< "$(run warm)"
grep -q '^decks simulated in this run: 0,' "$build/warm.out" || { echo "the warm run simulated decks" >&2; exit 1; }

# BARE: every deck under ngspice, then every fit job, each list under xargs
decks=$(ls -d "$build"/runs/*/deck.sp | xargs -n1 dirname)
fits=$(ls -d "$build"/runs/*/fit.job | xargs -n1 dirname)
bare() {
    /usr/bin/time -f "%e %U %S" -o "$build/bare.time" xargs -P "$jobs" -n1 sh -c "$1" sh
    read -r wall user system < "$build/bare.time"
    awk -v w="$wall" -v u="$user" -v s="$system" 'BEGIN {printf "%s %.0f\n", w, u + s}'
}
read -r deck_wall deck_core <<< "$(echo "$decks" | bare 'cd "$1" && SPICE_USERINIT_DIR="$1" ngspice -b deck.sp > bare.log 2>&1')"
read -r fit_wall fit_core <<< "$(echo "$fits" | bare "cd \"\$1\" && $(command -v tclsh) $PWD/lib/epcrit/extract/fitrun.tcl > bare.log 2>&1")"

{
    cat "$report"
    echo
    echo "TIMING, written by doc/results/extract_timing.sh on $(nproc) cores with --jobs $jobs and xargs -P $jobs"
    printf '%-52s %10s %14s\n' "run" "wall s" "core-seconds"
    printf '%-52s %10s %14s\n' "bin/epcrit extract, empty ledger (the report above)" "$cold_wall" "$cold_core"
    printf '%-52s %10s %14s\n' "bin/epcrit extract again, every fit from the ledger" "$warm_wall" "$warm_core"
    printf '%-52s %10s %14s\n' "the $(echo "$decks" | wc -l) decks, bare ngspice under xargs" "$deck_wall" "$deck_core"
    printf '%-52s %10s %14s\n' "the $(echo "$fits" | wc -l) fit jobs, bare under xargs" "$fit_wall" "$fit_core"
} > doc/results/extract.txt
echo "doc/results/extract.txt written"
