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

stamp "yosys mapping"
map_status=0
./build/target/debug/ogrin map --flow flows/ci.toml || map_status=$?

# One configuration a library of the CI flow; each must end in PASS, or OPEN with listed rows only.
signoff_status=0
verdicts=""
for config in ogrin ogrin_seq; do
    stamp "signoff run signoff/$config.toml"
    status_one=0
    signoff run "signoff/$config.toml" 2>&1 | tee "build/signoff-$config.log" || status_one=$?
    last=$(tail -n 1 "build/signoff-$config.log")
    verdicts="$verdicts
$config: $last"
    case "$last" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) status_one=1 ;;
    esac
    [ "$status_one" = 0 ] || signoff_status=1
done

# The pending list holds no accuracy gate, every left-out part and nothing the run wrote; the cache
# stays within 100 MB.
stamp "pending"
status=0
./build/target/debug/ogrin pending --flow flows/ci.toml || status=1

echo "signoff verdicts:$verdicts"
if [ "$signoff_status" != 0 ]; then
    echo "FAIL: a signoff run did not end in PASS or OPEN" >&2
    status=1
fi
if [ "$map_status" != 0 ]; then
    echo "FAIL: the Yosys mapping step failed" >&2
    status=1
fi
stamp "done"
exit $status
