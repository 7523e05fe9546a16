#!/usr/bin/env bash
# Refuses a leaf-cell netlist that xschem wrote with a missing symbol, a pin left unconnected (xschem
# names such a net netN), or no subcircuit of the cell's own name. Usage: check_netlist.sh FILE CELL
set -eu
f=$1; cell=$2
[ -s "$f" ] || { echo "$f: xschem wrote no netlist"; exit 1; }
if grep -n 'IS MISSING' "$f"; then echo "$f: a symbol is missing"; exit 1; fi
grep -q "^\.subckt $cell " "$f" || { echo "$f: no .subckt $cell"; exit 1; }
if grep -v '^\*' "$f" | grep -Eqw 'net[0-9]+'; then
  grep -nEw 'net[0-9]+' "$f"; echo "$f: a pin is left unconnected (xschem named it netN)"; exit 1
fi
exit 0
