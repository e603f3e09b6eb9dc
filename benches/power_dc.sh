#!/bin/sh
# power's DC part: category c's static failure rail, for the calibration's start code.
#
# The power bench simulates the logic as transistors, whose flip-flops make a DC sweep of the whole
# circuit crawl through gmin stepping at every point. The canaries' static rail depends on the canary
# bank and on what the regulator gives it (vbn, the VCTRL taps), not on the array or the logic, and the
# power bench runs without mismatch, so this script sweeps those two blocks alone, under the run's own
# models, corner and parameters (the head of run.sp): the same devices as in the deck.
# The rail is forced; the blocks' logic inputs sit at their standby values (switch off, no bleed, no
# write, no strobe, code 0 so that the follower is off). The canary centre cells are set to 1 by tying
# their qb to ground at the first point only (bench switches), then released and followed down.
# Usage (from the deck's .control, in the run folder): sh $ROOT/benches/power_dc.sh $ROOT
set -eu
root=$1
rm -f dc_a.txt start_code.raw canary_dc.sp
[ -f run.sp ] || { echo "power_dc: no run.sp in $(pwd)"; exit 1; }
grep -q '^\.include cells\.spice' run.sp || { echo "power_dc: run.sp has no cells include"; exit 1; }
{
  echo "* power's DC part: canary static failure rails (regulator and canary bank, forced rail)"
  sed -n '2,/^\.include cells\.spice/p' run.sp
  echo ".include $root/netlist/regulator.sp"
  echo ".include $root/netlist/canary_bank.sp"
  grep '^\.param cat=' run.sp
  echo "vvdd vdd 0 {vdd}"
  echo "vvss vss 0 0"
  echo "vvref vref 0 {vref}"
  echo "vforce vforce_n 0 dc 0.704"
  echo "rforce vforce_n vddr 0.1"
  for b in 0 1 2 3 4; do echo "vcode$b code$b 0 0"; done
  echo "vboost boost 0 0"
  echo "vbleed bleed 0 0"
  echo "vswn sw_n 0 {vdd}"
  echo "vcwr cwr 0 0"
  echo "vcwrn cwr_n 0 {vdd}"
  echo "vstrobe strobe 0 0"
  echo "xreg vdd vss vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vctrl1 vctrl2 vctrl3 vbn abv regulator"
  echo "xcan vddr vdd vss vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 canary_bank"
  echo ".model sw_set sw vt=0.5 vh=0.01 ron=1k roff=1e15"
  echo "bset fset 0 v = ((v(vforce_n) > 0.702) && (v(vforce_n) < 0.706)) ? 1 : 0"
  for i in 0 1 2 3; do echo "sset_c$i xcan.qb$i 0 fset 0 sw_set"; done
  echo ".options klu itl2=400"
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "dc vforce 0.704 0.1 -0.006"
  echo "wrdata dc_a.txt v(xcan.q0) v(xcan.qb0) v(xcan.q1) v(xcan.qb1) v(xcan.q2) v(xcan.qb2) v(xcan.q3) v(xcan.qb3)"
  echo ".endc"
  echo ".end"
} > canary_dc.sp
ngspice -b canary_dc.sp > canary_dc.log 2>&1 || { echo "power_dc: the sweep failed, see canary_dc.log"; exit 1; }
[ -s dc_a.txt ] || { echo "power_dc: the sweep wrote no data, see canary_dc.log"; exit 1; }
python3 "$root/benches/retain_post.py" start-code . > start_code.log 2>&1 \
  || { cat start_code.log; echo "power_dc: no start code"; exit 1; }
cat start_code.log
