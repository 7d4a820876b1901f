#!/usr/bin/env bash
# Print the model header of one corner, in the form signoff writes for its own runs.
set -eu
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case "${1:-tt}" in
  tt)   mos=mos_tt; pas=typ; dio=dio_tt; vdd=1.2;  vcc=2.5;   temp=27 ;;
  slow) mos=mos_ss; pas=wcs; dio=dio_ss; vdd=1.14; vcc=2.375; temp=125 ;;
  fast) mos=mos_ff; pas=bcs; dio=dio_ff; vdd=1.26; vcc=2.625; temp=-40 ;;
  # crossings, run by hand with make crossings and never in the sign-off run
  slow_cold) mos=mos_ss; pas=bcs; dio=dio_ss; vdd=1.14; vcc=2.375; temp=-40 ;;
  fast_hot)  mos=mos_ff; pas=wcs; dio=dio_ff; vdd=1.14; vcc=2.375; temp=125 ;;
  # Typical MOS leaves no side to set the passives against, so they go to bcs,
  # whose low VBE and low resistance put the most VCE on tails and followers.
  high_hot)  mos=mos_tt; pas=bcs; dio=dio_tt; vdd=1.26; vcc=2.625; temp=125 ;;
  *) echo "corner.sh: unknown corner '$1'" >&2; exit 2 ;;
esac
vdd=${VDD:-$vdd}; vcc=${VCC:-$vcc}; temp=${TEMP:-$temp}
cat <<HDR
* ${1:-tt}
.lib $kit/cornerMOSlv.lib $mos
.lib $kit/cornerMOShv.lib $mos
.lib $kit/cornerRES.lib res_$pas
.lib $kit/cornerCAP.lib cap_$pas
.lib $kit/cornerHBT.lib hbt_$pas
.lib $kit/cornerDIO.lib $dio
.include $kit/sg13g2_bondpad.lib
.option seed=1
.temp $temp
.param vdd=$vdd
.param vcc=$vcc
HDR
