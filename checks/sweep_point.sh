#!/usr/bin/env bash
# Proof sweep point
set -eu
current=$1
folder=build/sweep/$current
shift
records=("$@")

# Copy the sources, the array's records and the compiled varactor views, which every simulation of the configuration loads, into the point's own folder
rm -rf "$folder"
mkdir -p "$folder/build/records" "$folder/build/va"
cp -r bin lib bench netlist mag signoff ragbias.settings "$folder"/
cp "${records[@]}" "$folder/build/records/"
cp build/va/*.osdi "$folder/build/va/"
cd "$folder"

# Size the driver, tile its mirrors and run the proof bench at tt
echo "proof sweep: $current: sizing the driver"
bin/ragbias driver size -ion "$current" -vdd "$SWEEP_VDD" -tsw "$SWEEP_TSW" -device "$SWEEP_DEVICE" -corner tt > size.txt 2>&1 || { tail -5 size.txt; exit 1; }
units() { sed -n "s/.*\"$1\" *: *\([0-9]*\).*/\1/p" build/records/driver.json; }
bin/ragbias tile -leaf mirror_unit -n "$(units copy_units)" -name mirror_copy > tile.txt 2>&1 || { tail -5 tile.txt; exit 1; }
bin/ragbias tile -leaf mirror_unit -n "$(units tail_units)" >> tile.txt 2>&1 || { tail -5 tile.txt; exit 1; }
echo "proof sweep: $current: running driver_proof"
status=0
signoff sim signoff/arm_bias.toml driver_proof --schematic --corner tt --at vdd="$SWEEP_VDD" -j 1 --out build/signoff/proof > proof.txt 2>&1 || status=$?
echo "signoff sim exit status $status" >> proof.txt
echo "proof sweep: $current: done (signoff sim exited with $status)"
