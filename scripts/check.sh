#!/usr/bin/env bash
# Unit tests, then every sign-off configuration
set -uo pipefail
cd "$(dirname "$0")/.."

echo "check: pytest"
python3 -m pytest -q tests
status=$?
if [ $status -ne 0 ]; then
    echo "check: pytest failed ($status)"
    exit 1
fi

failed=0
start=$(date +%s)
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    echo "check: signoff run $config"
    if ! signoff run -j "$(nproc)" "$config"; then
        failed=1
    fi
done
echo "check: signoff wall time $(( $(date +%s) - start )) s"
exit $failed
