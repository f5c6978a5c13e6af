#!/usr/bin/env bash
# runs one block deck of benches/blocks in its own folder at one corner:
# block_deck.sh DECK FOLDER KIT TEMP SUPPLY
# the kit's spinit selects the hsa compatibility mode that its models need for nf
set -euo pipefail
deck=$1 folder=$2 kit=$3 temp=$4 supply=$5
name=$(basename "$deck" .sp)
mkdir -p "$folder"
sed -e "s#\.\./\.\./#$PWD/#g" -e "s#build/kit/tt\.spice#build/kit/$kit.spice#" \
    -e "s/^\.temp 27/.temp $temp/" -e "s/supply=1\.8/supply=$supply/" "$deck" > "$folder/$name.sp"
cp "${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/combined/spinit" "$folder/.spiceinit"
cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1
