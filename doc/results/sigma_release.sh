#!/usr/bin/env bash
# Writes doc/results/sigma.txt: the sigma report of a make release run from an empty
# ledger, the wall time and core-seconds of each of its stages, of the signoff run over
# signoff/epcrit-release.toml and of the tests, and the CI time on two cores that they
# give. The run's other reports go to doc/results/release/ as they were written. Run it in a fresh clone, whose build folder is empty, because the benches under
# signoff find the campaign's decks in build/epcrit. Usage: doc/results/sigma_release.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/../.."
jobs=${1:-8}
[ ! -e build/epcrit ] || { echo "build/epcrit exists; run this in a fresh clone" >&2; exit 1; }
build=$(mktemp -d)
trap 'rm -rf "$build"' EXIT

# Prints "WALL CORE" of a command, whose output goes to $build/NAME.out
timed() {
    local name=$1
    shift
    /usr/bin/time -f "%e %U %S" -o "$build/$name.time" "$@" > "$build/$name.out" 2>&1 || true
    read -r wall user system < "$build/$name.time"
    awk -v w="$wall" -v u="$user" -v s="$system" 'BEGIN {printf "%.0f %.0f\n", w, u + s}'
}

# RELEASE: the campaign with every Monte Carlo, then signoff over the release configuration
read -r campaign_wall campaign_core <<< "$(timed campaign bin/epcrit campaign --montecarlo all --jobs "$jobs")"
report=$(sed -n 's/^report: \(.*\/sigma.txt\)$/\1/p' "$build/campaign.out")
[ -f "$report" ] || { echo "the campaign wrote no sigma report" >&2; tail -40 "$build/campaign.out" >&2; exit 1; }
read -r signoff_wall signoff_core <<< "$(timed signoff signoff run signoff/epcrit-release.toml)"
read -r tests_wall tests_core <<< "$(timed tests tclsh tests/all.tcl)"

# CI runs the same stages but only the Monte Carlo of the three minimum pairs, and
# signoff over signoff/epcrit.toml, which the release run holds
montecarlo=$(sed -n 's/^Monte Carlo decks of [^:]*: wall time [0-9]* s, \([0-9]*\) core-seconds.*/\1/p' "$report" | awk '{sum += $1} END {print sum}')
minimum=$(sed -n 's/^Monte Carlo decks of pair_svt_min,pair_lvt_hvt_min,pair_5v_min: wall time [0-9]* s, \([0-9]*\) core-seconds.*/\1/p' "$report")
[ -n "$minimum" ] || { echo "the sigma report gives no core-seconds of the minimum pairs' Monte Carlo" >&2; exit 1; }
ci_core=$(( tests_core + campaign_core - montecarlo + minimum + signoff_core ))

folder=$(dirname "$report")
mkdir -p doc/results/release
for name in qcrit.txt pulse.txt extract.txt regress-qcrit.txt regress-sigma.txt; do
    cp "$folder/$name" doc/results/release/
done

{
    cat "$report"
    echo
    echo "RELEASE RUN, written by doc/results/sigma_release.sh on $(nproc) cores with --jobs $jobs, from an empty ledger"
    sed -n '/^campaign stages/,/^campaign:/p' "$build/campaign.out"
    printf '%-58s %8s %14s\n' "run" "wall s" "core-seconds"
    printf '%-58s %8s %14s\n' "bin/epcrit campaign --montecarlo all" "$campaign_wall" "$campaign_core"
    printf '%-58s %8s %14s\n' "signoff run signoff/epcrit-release.toml" "$signoff_wall" "$signoff_core"
    printf '%-58s %8s %14s\n' "tclsh tests/all.tcl" "$tests_wall" "$tests_core"
    echo "signoff: $(tail -1 "$build/signoff.out")"
    echo "tests: $(tail -1 "$build/tests.out")"
    echo
    echo "CI estimate: the tests, this campaign with $minimum of its $montecarlo core-seconds of Monte Carlo decks, and"
    echo "the signoff run above, which holds CI's configuration: $ci_core core-seconds, $(( ci_core / 120 )) minutes on two cores."
} > doc/results/sigma.txt
grep -q '^SIGNOFF PASS' "$build/signoff.out" || { echo "signoff did not pass; see doc/results/sigma.txt" >&2; exit 1; }
