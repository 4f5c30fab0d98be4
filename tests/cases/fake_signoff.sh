#!/usr/bin/env bash
# Stand-in for signoff sim in the make loop test. FAKE_SIGNOFF=missed writes a loop result and
# exits 1, as a missed row does; FAKE_SIGNOFF=broken writes nothing and exits 1
set -u
out=""
while [ $# -gt 0 ]; do
    case "$1" in
        --out) out="$2"; shift 2 ;;
        *) shift ;;
    esac
done
echo "fake signoff: loop rows, one missed"
if [ "${FAKE_SIGNOFF:-}" = missed ]; then
    mkdir -p "$out/spec/loop/tt"
    cp "$(dirname "$0")/loop_summary.json" "$out/spec/loop/tt/loop.json"
fi
exit 1
