#!/usr/bin/env bash
# CPU of every bench at tt on two trees run side by side: harness/cost.sh BEFORE [AFTER] [PAIRS]
# Each bench of BEFORE runs at the same time as the same bench of AFTER, so both see the
# same load; trim and path run at 6.4 GHz. A bench that BEFORE does not have counts 0 there.
# AFTER defaults to HEAD, PAIRS (pairs at once) to 2, and the work goes to build/cost or COST_DIR.
set -euo pipefail
top=$(cd "$(dirname "$0")/.." && pwd)
before=${1:?usage: harness/cost.sh BEFORE [AFTER] [PAIRS]}
after=${2:-HEAD}
pairs=${3:-2}
benches="loop model trim glitch path jitter supply range reach logic reset flow"
work=${COST_DIR:-$top/build/cost}
rm -rf "$work"
mkdir -p "$work"

# both trees as committed, each in its own folder
for side in before after; do
  rev=$before
  [ "$side" = after ] && rev=$after
  mkdir -p "$work/$side/tree"
  git -C "$top" archive "$rev" | tar -x -C "$work/$side/tree"
  git -C "$top" rev-parse --short "$rev" > "$work/$side/rev"
done

run_one() {
  local side=$1 bench=$2 extra=""
  case $bench in trim|path) extra="--at fin=6.4e9" ;; esac
  cd "$work/$side/tree"
  if ! grep -q "^name = \"$bench\"" signoff/quadclk.toml; then
    echo "0 0 0" > "$work/$side/$bench.time"
    : > "$work/$side/$bench.log"
    return
  fi
  /usr/bin/time -f "%U %S %e" -o "$work/$side/$bench.time" \
    signoff sim signoff/quadclk.toml "$bench" --corner tt $extra --out "$work/$side/$bench" \
    > "$work/$side/$bench.log" 2>&1 || echo "failed" > "$work/$side/$bench.failed"
}

# longest first, each pair together
running=0
for bench in $benches; do
  run_one before "$bench" &
  run_one after "$bench" &
  running=$((running + 1))
  if [ "$running" -ge "$pairs" ]; then
    wait -n; wait -n
    running=$((running - 1))
  fi
done
wait

status=0
for bench in $benches; do
  for side in before after; do
    [ -f "$work/$side/$bench.failed" ] && { echo "bench $bench failed on $side ($work/$side/$bench.log)"; status=1; }
  done
done

printf '%-8s %12s %12s %7s\n' bench before_min after_min ratio > "$work/table.txt"
for bench in $benches; do
  # time puts a line of its own ahead of the figures when the command fails
  read -r bu bs _ < <(tail -n 1 "$work/before/$bench.time")
  read -r au as _ < <(tail -n 1 "$work/after/$bench.time")
  awk -v b="$bench" -v x="$bu" -v y="$bs" -v p="$au" -v q="$as" \
    'BEGIN { before = x + y; after = p + q
      if (before > 0) printf "%-8s %12.2f %12.2f %7.3f\n", b, before / 60, after / 60, after / before
      else printf "%-8s %12.2f %12.2f %7s\n", b, before / 60, after / 60, "new" }'
done >> "$work/table.txt"
awk 'NR > 1 { b += $2; a += $3 } END { printf "%-8s %12.2f %12.2f %7.3f\n", "sum", b, a, a / b }' \
  "$work/table.txt" >> "$work/table.txt"
echo "before $(cat "$work/before/rev"), after $(cat "$work/after/rev"), $(nproc) cores, $pairs pairs at once" >> "$work/table.txt"
cat "$work/table.txt"

# every row figure of the two trees, line against line
for side in before after; do
  for bench in $benches; do grep -h "^row " "$work/$side/$bench.log" || true; done > "$work/$side/rows.txt"
done
if diff "$work/before/rows.txt" "$work/after/rows.txt" > "$work/rows.diff"; then
  echo "every row figure is the same on both trees ($(wc -l < "$work/after/rows.txt") rows)"
else
  echo "row figures that differ ($work/rows.diff):"
  cat "$work/rows.diff"
fi
exit $status
