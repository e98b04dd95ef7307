#!/usr/bin/env bash
# ==============================================================================
#  bench_times.sh    CPU time of every bench at every corner
# ==============================================================================
#
# Each line of the table is one `signoff sim` run, timed by /usr/bin/time,
# which counts the ngspice sessions that signoff waits for. The pairs follow
# the corners of the rows in signoff/onasigma.limits.toml. Runs share the
# machine, so a figure is the CPU of a loaded run.
set -euo pipefail
cd "$(dirname "$0")/.."

jobs=${1:-4}
folder=build/times

# Benches and their corners
pairs="
convert_sine tt
convert_dc   tt
convert_dc   ss_cold
convert_dc   ff_hot
agreement    tt
agreement    ss_cold
agreement    ff_hot
wake         tt
wake         ss_cold
wake         ff_hot
power        tt
power        ff_hot
ota1_loop    tt
ota1_loop    ss_cold
ota1_loop    ff_hot
ota2_loop    tt
ota2_loop    ss_cold
ota2_loop    ff_hot
int1_settle  tt
int1_settle  ss_cold
int1_settle  ff_hot
trim_sweep   tt
trim_sweep   ss_cold
trim_sweep   ff_hot
trim_search  tt
bit_timing   tt
bit_timing   ss_cold
bit_timing   ff_hot
seq_bench    tt
seq_flow     tt
"

rm -rf "$folder"
mkdir -p "$folder"

# One timed run
run() {
    local bench=$1 corner=$2 name="$1.$2"
    local status=0
    /usr/bin/time -f "%U %S %e" -o "$folder/$name.time" \
        signoff sim signoff/onasigma.toml "$bench" --corner "$corner" \
        --out "$folder/$name" >"$folder/$name.log" 2>&1 || status=$?
    echo "$status" >"$folder/$name.status"
}
export -f run
export folder

# The conversion benches are the longest and go first
echo "$pairs" | awk 'NF == 2' | \
    xargs -P "$jobs" -L 1 bash -c 'run "$0" "$1"'

# Table: bench, corner, user, system, wall, exit status
status=0
printf "%-12s %-8s %9s %8s %9s %6s\n" bench corner user_s system_s wall_s exit \
    >"$folder/times.txt"
echo "$pairs" | awk 'NF == 2' | while read -r bench corner; do
    name="$bench.$corner"
    if [ ! -s "$folder/$name.time" ] || [ ! -s "$folder/$name.status" ]; then
        echo "no time recorded for $name" >&2
        exit 1
    fi
    read -r user system wall < <(tail -n 1 "$folder/$name.time")
    printf "%-12s %-8s %9.1f %8.1f %9.1f %6s\n" "$bench" "$corner" \
        "$user" "$system" "$wall" "$(cat "$folder/$name.status")"
done >>"$folder/times.txt" || status=1

awk 'NR > 1 { cpu += $3 + $4; if ($6 != 0) failed++ }
     END { printf "sum of CPU: %.0f s (%.2f h); runs with a non-zero exit (a missed row also exits 1): %d\n",
           cpu, cpu / 3600, failed }' "$folder/times.txt" >>"$folder/times.txt"
cat "$folder/times.txt"
exit $status
