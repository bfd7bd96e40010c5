#!/usr/bin/env bash
# Usage: scripts/crossed.sh [LIST]
# Runs each line of LIST (default signoff/crossed/runs) as one signoff sim, two at a time.
set -uo pipefail
cd "$(dirname "$0")/.."
list=${1:-signoff/crossed/runs}
out=build/crossed
[[ -f $list ]] || { echo "crossed: no list $list" >&2; exit 1; }
mkdir -p "$out"

run() {
    local config=$1 bench=$2 corner=$3
    shift 3
    local name
    name=$(echo "$bench@$corner $*" | sed 's/--at //g; s/ \+/_/g; s/_$//')
    "${SIGNOFF:-signoff}" sim "$config" "$bench" --corner "$corner" "$@" -j 1 --out "$out/$name" > "$out/$name.log" 2>&1
    echo "exit $?" >> "$out/$name.log"
}
export -f run
export out

# one ngspice thread a run, two runs at a time
grep -vE '^\s*(#|$)' "$list" | xargs -P 2 -L 1 bash -c 'run "$@"' run

# results in list order
failed=0
while read -r config bench corner rest; do
    name=$(echo "$bench@$corner $rest" | sed 's/--at //g; s/ \+/_/g; s/_$//')
    log=$out/$name.log
    echo "== $name"
    grep -E "^$bench |^row " "$log"
    status=$(tail -n 1 "$log")
    if [[ $status != "exit 0" ]]; then
        # a missed row also exits non-zero; anything else means the run itself failed
        if grep -q '^row .*, missed' "$log"; then
            echo "row missed"
        else
            echo "run failed, see $log"
        fi
        failed=$((failed + 1))
    fi
done < <(grep -vE '^\s*(#|$)' "$list")
echo "crossed: $(grep -cvE '^\s*(#|$)' "$list") runs, $failed with a missed row or a failed run"
[[ $failed -eq 0 ]]
