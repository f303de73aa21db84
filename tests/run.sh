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

stamp "signoff run signoff/ogrin.toml"
signoff_status=0
signoff run signoff/ogrin.toml 2>&1 | tee build/signoff.log || signoff_status=$?
last=$(tail -n 1 build/signoff.log)
case "$last" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) signoff_status=1 ;;
esac

stamp "pending"
echo "signoff/pending:"
cat signoff/pending
cache_bytes=$(du -sb build/cache | cut -f1)
echo "build/cache: $cache_bytes bytes ($(du -sh build/cache | cut -f1))"

status=0
if [ "$cache_bytes" -gt 100000000 ]; then
    echo "FAIL: the cache holds more than 100 MB" >&2
    status=1
fi

# An accuracy gate never stands on the pending list.
if grep -v '^#' signoff/pending | grep -Ei '^[^ ]*:(arcs|reference)(:| )|^gate:|kit.median|unseen|timed path' ; then
    echo "FAIL: signoff/pending holds an accuracy gate" >&2
    status=1
fi
# Every part the run left out stands on the pending list, and every such row is still left out.
while IFS= read -r line; do
    label=${line%%: *}
    if ! grep -q "^left-out:$label " signoff/pending; then
        echo "FAIL: $label is left out of the library but not listed in signoff/pending ($line)" >&2
        status=1
    fi
done < build/liberty/left_out.txt
while read -r key _; do
    label=${key#left-out:}
    if ! grep -q "^$label: " build/liberty/left_out.txt; then
        echo "FAIL: signoff/pending lists $label as left out, but the run wrote it" >&2
        status=1
    fi
done < <(grep '^left-out:' signoff/pending)

if [ "$signoff_status" != 0 ]; then
    echo "FAIL: signoff ended with: $last" >&2
    status=1
fi
stamp "done"
exit $status
