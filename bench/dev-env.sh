# source with a corner name to run a command bench by hand, outside signoff
# usage: . bench/dev-env.sh tt|ss_hot|ff_cold [cells...]
corner=$1; shift
case $corner in
    tt) process=tt vdd=1.2 temp=27 passives=typ ;;
    ss_hot) process=ss vdd=1.14 temp=125 passives=wcs ;;
    ff_cold) process=ff vdd=1.26 temp=-40 passives=bcs ;;
    *) echo "unknown corner $corner"; return 1 ;;
esac
SIGNOFF_DIR=${SIGNOFF_DIR:-$PWD/build/dev/$corner}
mkdir -p "$SIGNOFF_DIR"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
cat > "$SIGNOFF_DIR/header.spice" <<END
* $corner by hand
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.lib $models/cornerRES.lib res_$passives
.lib $models/cornerCAP.lib cap_$passives
.lib $models/cornerHBT.lib hbt_$passives
.lib $models/cornerDIO.lib dio_tt
.temp $temp
.param vdd=$vdd
END
for cell in "$@"; do cat "circuits/$cell.spice"; done > "$SIGNOFF_DIR/cells.spice"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$SIGNOFF_DIR/.spiceinit"
echo 'set num_threads=1' >> "$SIGNOFF_DIR/.spiceinit"
export SIGNOFF_DIR SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_SEED=
export SIGNOFF_HEADER=$SIGNOFF_DIR/header.spice SIGNOFF_NETLIST=$SIGNOFF_DIR/cells.spice
export SPICE_USERINIT_DIR=$SIGNOFF_DIR PDK=ihp-sg13g2
