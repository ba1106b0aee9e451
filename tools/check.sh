#!/usr/bin/env bash
# RX16 tests and sign-off
set -uo pipefail
cd "$(dirname "$0")/.."

PYTHON="${PYTHON:-python3}"
SIGNOFF="${SIGNOFF:-signoff}"
worst=0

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
    step "CPU time of each bench ($name)" "$PYTHON" tools/bench_times.py "build/signoff/$name"
done

echo "== open items (signoff/pending)"
cat signoff/pending || worst=1

echo "== worst exit status $worst"
exit "$worst"
