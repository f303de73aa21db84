#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
mkdir -p build
started=$(date +%s)
stamp() { echo "== $1 at $(( $(date +%s) - started )) s"; }

stamp "cargo test"
cargo test 2>&1 | tee build/cargo-test.log
cargo build --quiet

stamp "characterise flows/ci.toml"
./build/target/debug/ogrin characterize --flow flows/ci.toml --count
characterise_start=$(date +%s)
./build/target/debug/ogrin characterize --flow flows/ci.toml ${OGRIN_JOBS:+-j "$OGRIN_JOBS"}
echo "characterisation took $(( $(date +%s) - characterise_start )) s"

stamp "audit flows/ci.toml"
./build/target/debug/ogrin audit --flow flows/ci.toml ${OGRIN_JOBS:+-j "$OGRIN_JOBS"}

stamp "signoff run signoff/ogrin.toml"
signoff_status=0
signoff run signoff/ogrin.toml 2>&1 | tee build/signoff.log || signoff_status=$?
last=$(tail -n 1 build/signoff.log)
case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) signoff_status=1 ;;
esac

# The pending list holds no accuracy gate, every left-out part and nothing the run wrote; the cache
# stays within 100 MB.
stamp "pending"
status=0
./build/target/debug/ogrin pending --flow flows/ci.toml || status=1

if [ "$signoff_status" != 0 ]; then
    echo "FAIL: signoff ended with: $last" >&2
    status=1
fi
stamp "done"
exit $status
