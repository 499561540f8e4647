#!/usr/bin/env bash
# Corner header for decks run outside signoff
set -euo pipefail
corner=${1:?usage: corner_header.sh CORNER [mismatch]}
suffix=""
[ "${2:-}" = "mismatch" ] && suffix="_mismatch"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# look up the corner
case $corner in
  tt)      mos=tt; rc=typ; hbt=typ; vdd=1.20; temp=27 ;;
  ss_cold) mos=ss; rc=wcs; hbt=wcs; vdd=1.08; temp=-40 ;;
  ff_hot)  mos=ff; rc=bcs; hbt=bcs; vdd=1.32; temp=125 ;;
  sf_cold) mos=sf; rc=typ; hbt=typ; vdd=1.08; temp=-40 ;;
  fs_hot)  mos=fs; rc=typ; hbt=typ; vdd=1.08; temp=125 ;;
  ss_cold_high) mos=ss; rc=wcs; hbt=wcs; vdd=1.32; temp=-40 ;;
  ss_hot)  mos=ss; rc=wcs; hbt=wcs; vdd=1.08; temp=125 ;;
  sf_hot)  mos=sf; rc=typ; hbt=typ; vdd=1.08; temp=125 ;;
  ff_hot_low) mos=ff; rc=bcs; hbt=bcs; vdd=1.08; temp=125 ;;
  ff_cold) mos=ff; rc=bcs; hbt=bcs; vdd=1.32; temp=-40 ;;
  ff_passives_wcs) mos=ff; rc=wcs; hbt=wcs; vdd=1.32; temp=125 ;;
  ss_passives_bcs) mos=ss; rc=bcs; hbt=bcs; vdd=1.08; temp=-40 ;;
  *) echo "corner_header.sh: unknown corner $corner" >&2; exit 1 ;;
esac

# write the model and condition lines
cat <<HEADER
* corner $corner, $vdd V, $temp C
.lib $models/cornerMOSlv.lib mos_$mos$suffix
.lib $models/cornerRES.lib res_$rc$suffix
.lib $models/cornerCAP.lib cap_$rc$suffix
.temp $temp
.param vdd=$vdd
HEADER
