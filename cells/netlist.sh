#!/usr/bin/env bash
# Schematic netlister

set -u

# Expected subckt ports
declare -A ports=(
  [inv_1]="A Y VPWR VGND VPB VNB"
  [maj3_1]="A B C X VPWR VGND VPB VNB"
  [celem2k_1]="A B Y VPWR VGND VPB VNB"
  [buf_2]="A X VPWR VGND VPB VNB"
  [conb_1]="HI LO VPWR VGND VPB VNB"
  [tgff_1]="D CLK Q VPWR VGND VPB VNB"
  [tap_1]="VPWR VGND"
  [fill_1]="VPWR VGND VPB VNB"
  [fill_2]="VPWR VGND VPB VNB"
)

cd "$(dirname "$0")/.." || exit 1

if [ $# -eq 0 ]; then
  echo "usage: bash cells/netlist.sh CELL..." >&2
  exit 2
fi

# Check tools and kit
rcfile="${PDK_ROOT:-}/sky130A/libs.tech/xschem/xschemrc"
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$rcfile" ]; then
  echo "FAIL: xschemrc not found under PDK_ROOT='${PDK_ROOT:-}'" >&2
  exit 1
fi
if ! command -v xschem >/dev/null; then
  echo "FAIL: xschem not found" >&2
  exit 1
fi

# xschem can exit without a netlist when HOME has no .xschem folder.
cells_dir=${TILQA_CELLS:-cells}
out_dir=${TILQA_BUILD:-build}/schem
mkdir -p "$out_dir" "$HOME/.xschem" || exit 1

failed=()
for cell in "$@"; do
  echo "netlisting $cell"
  schematic="$cells_dir/$cell/$cell.sch"
  netlist="$out_dir/$cell.spice"
  log="$out_dir/$cell.log"

  if [ -z "${ports[$cell]+set}" ]; then
    echo "FAIL $cell: no expected port list" >&2
    failed+=("$cell")
    continue
  fi
  if [ ! -f "$schematic" ]; then
    echo "FAIL $cell: $schematic not found" >&2
    failed+=("$cell")
    continue
  fi

  # Run xschem
  rm -f "$netlist"
  if ! xschem -n -s -q -x --rcfile "$rcfile" \
      --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
      -o "$out_dir" -N "$cell.spice" "$schematic" >"$log" 2>&1; then
    echo "FAIL $cell: xschem exited with an error, see $log" >&2
    failed+=("$cell")
    continue
  fi
  if [ ! -s "$netlist" ]; then
    echo "FAIL $cell: xschem wrote no netlist, see $log" >&2
    failed+=("$cell")
    continue
  fi

  # Compare port order, joining continuation lines
  found=$(awk -v cell="$cell" '
    tolower($1) == ".subckt" && $2 == cell { line = $0; open = 1; next }
    open && /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
    open { exit }
    END { print line }' "$netlist" | tr -s ' \t' ' ' | sed 's/ $//')
  expected=".subckt $cell ${ports[$cell]}"
  if [ -z "$found" ]; then
    echo "FAIL $cell: no .subckt $cell line in $netlist" >&2
    failed+=("$cell")
  elif [ "$found" != "$expected" ]; then
    echo "FAIL $cell: port order differs" >&2
    echo "  expected: $expected" >&2
    echo "  found:    $found" >&2
    failed+=("$cell")
  else
    echo "ok   $cell: $found"
  fi
done

if [ ${#failed[@]} -gt 0 ]; then
  echo "FAILED: ${failed[*]}" >&2
  exit 1
fi
echo "all $# netlists written to $out_dir"
