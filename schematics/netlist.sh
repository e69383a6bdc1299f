#!/usr/bin/env bash
set -u

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
outdir=$2
final=$outdir/$cell.spice
here=$(cd "$(dirname "$0")" && pwd)
schematic=$here/$cell.sch
symbol=$here/$cell.sym

fail() {
    echo "netlist.sh: $cell: $*" >&2
    rm -f "${final:-}"
    exit 1
}

# the weighted segments come from one schematic with the weight as a parameter
case $cell in
    asseg_w*)
        mkdir -p "$outdir/segments" || fail "cannot create $outdir/segments"
        python3 "$here/segment.py" "$cell" "$outdir/segments" || fail "cannot render $cell"
        schematic=$outdir/segments/$cell.sch
        symbol=$outdir/segments/$cell.sym
        ;;
esac
[ -f "$schematic" ] || fail "no schematic $schematic"
[ -f "$symbol" ] || fail "no symbol $symbol"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${HOME:-}" ] || fail "HOME is not set"
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || fail "no xschemrc at $rcfile"

# the kit's xschemrc sources files under $PDK_ROOT/$PDK
export PDK=ihp-sg13g2

# ports in symbol pin order
ports=$(awk '/^B 5 / && match($0, /name=[^ }]+/) { printf "%s ", substr($0, RSTART + 5, RLENGTH - 5) }' "$symbol")
ports=${ports% }
[ -n "$ports" ] || fail "no pins in $symbol"

# xschem can exit 1 when its user folder is missing
mkdir -p "$HOME/.xschem" || fail "cannot create $HOME/.xschem"
mkdir -p "$outdir" || fail "cannot create $outdir"
outdir=$(cd "$outdir" && pwd)
temporary=$outdir/.$cell.spice.$$
log=$outdir/.$cell.xschem.$$
trap 'rm -f "$temporary" "$log"' EXIT

# only the last --tcl option takes effect, so all settings go in one
xschem --rcfile "$rcfile" -n -s -q -x -r \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$outdir" -N "$(basename "$temporary")" "$schematic" </dev/null >"$log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    cat "$log" >&2
    fail "xschem exited with status $status"
fi
# xschem exits 0 when the xschemrc fails to load or a symbol is missing
if grep -v -E '^(Sourcing|Using run time|MODELS_|-----------)' "$log" | grep -q -i -E 'error|not found'; then
    cat "$log" >&2
    fail "xschem reported an error"
fi
[ -s "$temporary" ] || fail "xschem wrote no netlist"
if grep -q 'IS MISSING' "$temporary"; then
    grep 'IS MISSING' "$temporary" >&2
    fail "netlist has instances without a symbol"
fi

header=$(awk 'tolower($1) == ".subckt" { $1 = ""; sub(/^ +/, ""); print; exit }' "$temporary")
[ "$header" = "$cell $ports" ] ||
    fail "netlist has '.subckt ${header:-(none)}', expected '.subckt $cell $ports'"

mv -f "$temporary" "$final" || fail "cannot write $final"
echo "$final"
