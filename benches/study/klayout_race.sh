#!/usr/bin/env bash
# Usage: benches/study/klayout_race.sh own|shared [builds] [rounds] [cell]
# Starts builds of one cell at once, rounds times, and counts the builds that fail. With 'own' each build has a
# temp folder inside its run folder, as the Makefile and the fault builds give it; with 'shared' each takes the
# temp folder of its environment, as the commands did before.
set -u
cd "$(dirname "$0")/../.."

mode=${1:?usage: $0 own|shared [builds] [rounds] [cell]}
builds=${2:-8}
rounds=${3:-5}
cell=${4:-pair_interdigitated_small}
case $mode in own|shared) ;; *) echo "error: mode is own or shared, not $mode" >&2; exit 2 ;; esac
: "${PDK_ROOT:?error: PDK_ROOT is not set}"
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

top=$PWD/build/race/$mode
rm -rf "$top"
failed=0
for round in $(seq 1 "$rounds"); do
    # START TOGETHER
    pids=()
    for build in $(seq 1 "$builds"); do
        run=$top/round$round-build$build
        mkdir -p "$run"
        if [ "$mode" = own ]; then
            ( mkdir -p "$run/tmp" && TMPDIR=$run/tmp klayout -zz -r yanora/layout/build.py -rd out="$run/gds" -rd cells="$cell" ) >"$run/build.log" 2>&1 &
        else
            klayout -zz -r yanora/layout/build.py -rd out="$run/gds" -rd cells="$cell" >"$run/build.log" 2>&1 &
        fi
        pids+=($!)
    done

    # COUNT
    for build in $(seq 1 "$builds"); do
        run=$top/round$round-build$build
        wait "${pids[build - 1]}"
        status=$?
        if [ "$status" -ne 0 ] || [ ! -s "$run/gds/$cell.gds" ]; then
            failed=$((failed + 1))
            echo "failed: $run/build.log: exit $status, $(grep -m1 '^error:' "$run/build.log" || echo 'no error line')"
        fi
    done
done

echo "$mode: $failed of $((builds * rounds)) builds of $cell failed ($builds at once, $rounds rounds)"
[ "$mode" = shared ] || [ "$failed" -eq 0 ]
