#!/bin/sh
# retain's DC part: the forced-rail down-sweeps of the very circuit and seed of the run in this folder.
#
# Why a second ngspice process: the co-simulated logic (Icarus, in d_cosim) runs once per process and is
# not evaluated in a DC analysis, so the deck's own process runs the transient and this script runs the
# DC sweeps from the same netlist text (run.sp less its control block) with the same .option seed: the
# same mismatch instance. In DC the logic's bridges hold all zeros, which is the standby hold (switch off,
# precharge on, word lines and canary write low); the bench's rail source is switched in.
#
# Sweep a sets every array cell to the checkerboard, sweep b to its inverse (each cell's two stored
# values); both set the canary centre cells to 1. The sweep starts at 1.8 V, where the set states are
# certain, and keeps them by continuation down to where each is lost. Each writes the array supply
# current and the cell nodes (dc_a.txt / dc_b.txt); then
# retain_post.py start-code writes start_code.raw, which the deck loads.
# Usage (from the deck's .control, in the run folder): sh $ROOT/benches/retain_dc.sh $ROOT
set -eu
root=$1
rm -f dc_a.txt dc_b.txt start_code.raw dc_net.sp
[ -f run.sp ] || { echo "retain_dc: no run.sp in $(pwd)"; exit 1; }

# the circuit of the run: its control block and final .end removed
sed -e '/^\.control/,/^\.endc/d' -e '/^\.end[ \t]*$/d' run.sp > dc_net.sp

for sweep in a b; do
  inv=0; [ "$sweep" = b ] && inv=1
  {
    cat dc_net.sp
    echo "* cell states for sweep $sweep: bit(r, c) = (r + c + $inv) mod 2; canary centre cells at 1"
    r=0
    while [ $r -lt 16 ]; do
      c=0
      while [ $c -lt 16 ]; do
        b=$(( (r + c + inv) % 2 ))
        echo ".nodeset v(xarr.xc$c.xb$r.q)=$(( b * 18 ))e-1 v(xarr.xc$c.xb$r.qb)=$(( (1 - b) * 18 ))e-1"
        c=$((c + 1))
      done
      r=$((r + 1))
    done
    for i in 0 1 2 3; do echo ".nodeset v(xcan.q$i)=1.8 v(xcan.qb$i)=0"; done
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "alter vfctl dc=1.8"
    echo "dc vforce 1.8 0.04 -0.003"
    printf "wrdata dc_%s.txt xarr:vddr#branch" "$sweep"
    r=0
    while [ $r -lt 16 ]; do
      c=0
      while [ $c -lt 16 ]; do printf " v(xarr.xc%d.xb%d.q) v(xarr.xc%d.xb%d.qb)" $c $r $c $r; c=$((c + 1)); done
      r=$((r + 1))
    done
    for i in 0 1 2 3; do printf " v(xcan.q%d) v(xcan.qb%d)" $i $i; done
    echo
    echo ".endc"
    echo ".end"
  } > dc_$sweep.sp
  ngspice -b dc_$sweep.sp > dc_$sweep.log 2>&1 || { echo "retain_dc: sweep $sweep failed, see dc_$sweep.log"; exit 1; }
  [ -s dc_$sweep.txt ] || { echo "retain_dc: sweep $sweep wrote no data, see dc_$sweep.log"; exit 1; }
done

python3 "$root/benches/retain_post.py" start-code . > start_code.log 2>&1 \
  || { cat start_code.log; echo "retain_dc: no start code"; exit 1; }
cat start_code.log
