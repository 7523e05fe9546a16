#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------
# check_netlist.sh: refuses a leaf-cell netlist xschem wrote wrongly
# ---------------------------------------------------------------------------------------------------
set -eu
[ $# -eq 2 ] || { echo "usage: check_netlist.sh NETLIST CELL"; exit 2; }
f=$1; cell=$2; sch=cells/$cell.sch
[ -s "$f" ] || { echo "$f: xschem wrote no netlist"; exit 1; }
[ -f "$sch" ] || { echo "$sch: no schematic"; exit 1; }
if grep -n 'IS MISSING' "$f"; then echo "$f: a symbol is missing"; exit 1; fi
grep -q "^\.subckt $cell " "$f" || { echo "$f: no .subckt $cell"; exit 1; }
if grep -v '^\*' "$f" | grep -Eqw 'net[0-9]+'; then
  grep -nEw 'net[0-9]+' "$f"; echo "$f: a pin is left unconnected (xschem named it netN)"; exit 1
fi
# every FinFET placed, each with its junctions
placed=$(grep -Ec '^C \{(n|p)fet\.sym\}' "$sch" || true)
lines=$(grep -Eic '^N[^ ]* ([^ ]+ ){4}(n|p)mos_' "$f" || true)
[ "$placed" -eq "$lines" ] || { echo "$f: $placed FinFETs placed in $sch, $lines in the netlist"; exit 1; }
bad=$(grep -Ei '^N[^ ]* ([^ ]+ ){4}(n|p)mos_' "$f" | awk '
  { a = 0; for (i = 7; i <= NF; i++) if (tolower($i) ~ /^(asej|adej|psej|pdej)=[^ ]/) a++; if (a < 4) print }')
[ -z "$bad" ] || { echo "$bad"; echo "$f: a FinFET without junction area and perimeter (ASEJ ADEJ PSEJ PDEJ)"; exit 1; }
exit 0
