#!/usr/bin/env bash
# Bad input to every user target must exit non-zero, name what was wrong, and leave build/ as it was.
cd "$(dirname "$0")/.." || exit 2
fails=0
snapshot() { find build -maxdepth 2 2>/dev/null | grep -v '^build/damage\|^build/badinput' | sort; }
expect() {  # expect "pattern in the message" make args...
    local pat=$1; shift
    local before after out rc
    before=$(snapshot)
    out=$(make --no-print-directory "$@" 2>&1); rc=$?
    after=$(snapshot)
    if [ $rc -eq 0 ]; then echo "bad-input: 'make $*' exited 0"; fails=$((fails+1)); return; fi
    if ! grep -q -- "$pat" <<<"$out"; then echo "bad-input: 'make $*' said '$out', not '$pat'"; fails=$((fails+1)); return; fi
    if [ "$before" != "$after" ]; then echo "bad-input: 'make $*' changed build/"; fails=$((fails+1)); return; fi
    echo "ok: make $* -> $(tail -1 <<<"$out" | cut -c1-100)"
}
expect "unknown cell 'nosuch'" cell C=nosuch
expect "give a cell" cell
expect "unknown cell 'we_nand2'" cell C=we_nand2
expect "unknown cell 'nosuch'" leak C=nosuch
expect "give a cell" leak
expect "MODE must be one of: 1x32, 4x8 (got '2x16')" sr MODE=2x16
expect "MODE must be one of: 1x32, 4x8 (got '')" sr
expect "FF must be one of: tspc, tg, dfxtp (got 'xx')" sr MODE=1x32 FF=xx
expect "CORNER must be one of: tt, ss (got 'ff')" sr-sim MODE=1x32 CORNER=ff
expect "ACT must be one of: 0, 12.5, 100 (got '50')" sr-sim MODE=1x32 ACT=50
expect "-rows 9 is outside 1..8" array ROWS=9
expect "-cols 'x' is not an integer" array COLS=x
expect "unknown cell 'nosuch'" array DUTS=nosuch
expect "'we_tiehi_1' is a tie cell" array DUTS=we_tiehi_1
[ -f tests/bad_input_more.sh ] && . tests/bad_input_more.sh
exit $((fails > 0))
