#!/usr/bin/env bash
# Power-down window sweep
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=${JOBS:-4}
corners=${CORNERS:-"ss_cold ff_hot"}
offsets="-0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0.00 0.05 0.10 0.15 0.20"
folder=$root/build/pd_window
mkdir -p "$folder"

# write one deck an offset
cases=()
for offset in $offsets; do
  name=pd_window_${offset/-/m}
  name=${name/./p}
  sed "s/^.param offset=0$/.param offset=${offset}e-9/" "$root/benches/pd_window.sp" > "$folder/$name.sp"
  grep -q "^.param offset=${offset}e-9$" "$folder/$name.sp" || { echo "pd_window: no offset line in the deck"; exit 1; }
  for corner in $corners; do
    cases+=("build/pd_window/$name.sp $corner")
  done
done

# run every case, a thread each
echo "pd_window: ${#cases[@]} runs on $jobs cores"
printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -L 1 "$root/scripts/run_deck.sh" > "$folder/results.txt"

# print one line a case
status=0
for corner in $corners; do
  for offset in $offsets; do
    name=pd_window_${offset/-/m}
    name=${name/./p}
    log=$root/build/runs/${name}_$corner/run.log
    line="$corner PD at $offset ns:"
    for figure in write_whole write_done new_cells read_whole read_done new_bits; do
      value=$(grep -E "^$figure = " "$log" | awk '{print $3}') || true
      [ -n "$value" ] || { echo "pd_window: no $figure in $log"; status=1; continue; }
      line="$line $figure=$(printf '%g' "$value")"
    done
    echo "$line"
  done
done
exit $status
