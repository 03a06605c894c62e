#!/bin/sh
# run one plain deck by hand, in a folder of its own, with the kit's models
set -eu
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
name=$(basename "$1" .sp)
folder=${2:-build/runs/$name}
mkdir -p "$folder"
cd "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit
echo 'set num_threads=1' >> .spiceinit
PDK=ihp-sg13g2 ngspice -b "$deck" > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E '^[a-z_0-9]+ *= ' run.log || true
