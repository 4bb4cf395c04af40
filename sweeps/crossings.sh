#!/usr/bin/env bash
# Block benches at the crossings of the ranges
set -u
cd "$(dirname "$0")/.."

corners="slow_cold_high fast_hot_low slow_passives_bcs fast_passives_wcs"
benches="bias_startup comparators one_shot watchdog integrator_loop nulling_loop resistance_tc autozero"
out=build/crossings
mkdir -p "$out"

# run the benches side by side, one corner after another for each bench
run_bench() {
    bench=$1
    for corner in $corners; do
        echo "running $bench at $corner"
        signoff sim sweeps/crossings.toml "$bench" --corner "$corner" --samples 0 \
            > "$out/$bench.$corner.log" 2>&1
    done
}
export -f run_bench
export corners out
printf '%s\n' $benches | xargs -P "${JOBS:-4}" -I{} bash -c 'run_bench {}'

# summarise every row that the runs judged
status=0
for log in "$out"/*.log; do
    grep -E "^row |^[a-z_]+ [a-z_]+: " "$log" | sed "s|^|$(basename "$log" .log): |"
    grep -q "missed\|not measured" "$log" && status=1
done
exit $status
