#!/usr/bin/env bash
# reports/ci_timing.md: the CI run (.ci/run) on a clean clone of the committed HEAD, on two
# cores of this machine (taskset -c 0,1, so make -j2), with each stage's wall time.
#   tests/ci_timing.sh            (make ci-timing)
# The clone goes to a temporary folder outside the repository and is removed afterwards;
# the run's own log stays in build/ci_timing.log.  Exits with the run's status.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
command -v taskset >/dev/null || { echo "ci-timing: taskset is not installed (util-linux)" >&2; exit 2; }
[ "$(nproc)" -ge 2 ] || { echo "ci-timing: needs 2 cores, this machine has $(nproc)" >&2; exit 2; }
head=$(git -C "$root" rev-parse --short HEAD)
dirty=$(git -C "$root" status --porcelain --untracked-files=no | wc -l)
tmp=$(mktemp -d /tmp/weldry-ci.XXXXXX)
trap 'rm -rf "$tmp"' EXIT
git clone -q "$root" "$tmp/weldry"
mkdir -p "$root/build"
log=$root/build/ci_timing.log
t0=$(date +%s); l0=$(cut -d' ' -f1 /proc/loadavg)
set +e
( cd "$tmp/weldry" && CI=true taskset -c 0,1 bash .ci/run ) > "$log" 2>&1
rc=$?
set -e
t1=$(date +%s); l1=$(cut -d' ' -f1 /proc/loadavg)
timing=$tmp/weldry/build/test_timing.md
[ -f "$timing" ] || { echo "ci-timing: the run wrote no build/test_timing.md (exit $rc); see $log" >&2; exit 1; }
{
  echo "# CI stage timings on 2 cores"
  echo
  echo "Written by \`make ci-timing\` (tests/ci_timing.sh): \`.ci/run\` on a clean clone of $head"
  [ "$dirty" = 0 ] || echo "(the working tree had $dirty uncommitted change(s): they are not in the clone)"
  echo "with \`taskset -c 0,1\` on this $(nproc)-core machine, started $(date -u -d @$t0 '+%Y-%m-%d %H:%M') UTC;"
  echo "1-minute load average $l0 at the start and $l1 at the end (other work may share the machine)."
  echo "Whole run, set-up included: $((t1 - t0)) s ($(( (t1 - t0 + 30) / 60 )) min), exit status $rc;"
  echo "the test runner's verdict: $(grep -E '^[0-9]+ passed, [0-9]+ failed' "$log" | tail -n 1)"
  echo
  sed -n '/^| stage/,$p' "$timing"
} > "$root/reports/ci_timing.md"
cat "$root/reports/ci_timing.md"
exit $rc
