#!/usr/bin/env bash
# RX16 tests and sign-off
set -uo pipefail
cd "$(dirname "$0")/.."

PYTHON="${PYTHON:-python3}"
SIGNOFF="${SIGNOFF:-signoff}"
worst=0
started=$(date +%s)

# Keep the worst exit status and go on, so every step reports
step() {
    local name="$1"
    shift
    echo "== $name"
    "$@"
    local status=$?
    if [ "$status" -ne 0 ]; then
        echo "== $name: exit $status"
        [ "$status" -gt "$worst" ] && worst=$status
    fi
    return 0
}

step "python packages" "$PYTHON" -m pip install --quiet --disable-pip-version-check -r requirements.txt
step "co-simulation library" make --no-print-directory cosim
step "cocotb build of the logic" make --no-print-directory cocotb
step "tests" "$PYTHON" -m pytest -q tests

# Run the sign-off on every configuration, the locked limits files aside
configurations=()
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    configurations+=("$config")
done
if [ "${#configurations[@]}" -eq 0 ]; then
    echo "no sign-off configuration in signoff/"
    worst=1
fi
for config in "${configurations[@]}"; do
    name=$(basename "$config" .toml)
    step "sign-off $name" "$SIGNOFF" run "$config"
    step "CPU time of each bench and fault ($name)" "$PYTHON" tools/bench_times.py "build/signoff/$name" "$config"
done

# Sum the CPU time of every step from the shell's own account of its children
times_file=$(mktemp)
times > "$times_file"
cpu_minutes=$("$PYTHON" -c '
import re, sys
user, system = open(sys.argv[1]).read().splitlines()[1].split()
seconds = sum(int(m) * 60 + float(s) for m, s in (re.fullmatch(r"(\d+)m([\d.]+)s", part).groups() for part in (user, system)))
print(f"{seconds / 60:.1f} CPU minutes ({seconds:.0f} CPU s)")' "$times_file") || { echo "the run's CPU time could not be read"; worst=1; }
rm -f "$times_file"
echo "== whole run: ${cpu_minutes}, $(( ($(date +%s) - started + 30) / 60 )) minutes of wall time"

echo "== open items (signoff/pending)"
cat signoff/pending || worst=1

echo "== worst exit status $worst"
exit "$worst"
