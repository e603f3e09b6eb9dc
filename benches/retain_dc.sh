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
# values); both set the canary centre cells to 1. Each first solves the operating point at a 1.8 V rail
# (op_a.txt / op_b.txt: the array's supply current at 1.8 V), then sweeps the rail from 0.7 V down in
# 4 mV steps (dc_a.txt / dc_b.txt), keeping the set states by continuation down to where each is lost;
# above 0.7 V no cell or canary loses its state, and the sweep's cost is in its points. gmin is 1e-15 S,
# so that the kit default of 1e-12 S across every junction does not swamp the array's nA leakage; itl1
# is raised so that each starting point converges from the nodesets without gmin stepping, which drops
# them and can land a cell on its metastable point. A cell found off its set state at a start fails the
# run (retain_post.py), so no metastable start goes unseen. Then retain_post.py start-code writes
# start_code.raw, which the deck loads.
# Usage (from the deck's .control, in the run folder): sh $ROOT/benches/retain_dc.sh $ROOT
set -eu
root=$1
rm -f dc_a.txt dc_b.txt op_a.txt op_b.txt start_code.raw dc_net.sp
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
    echo ".options itl1=1000 gmin=1e-15"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "alter vfctl dc=1.8"
    # the vectors of both analyses: the array's supply current, every cell, every canary
    vecs="xarr:vddr#branch"
    r=0
    while [ $r -lt 16 ]; do
      c=0
      while [ $c -lt 16 ]; do vecs="$vecs v(xarr.xc$c.xb$r.q) v(xarr.xc$c.xb$r.qb)"; c=$((c + 1)); done
      r=$((r + 1))
    done
    for i in 0 1 2 3; do vecs="$vecs v(xcan.q$i) v(xcan.qb$i)"; done
    echo "op"
    echo "wrdata op_$sweep.txt $vecs"
    echo "alter vforce dc=0.7"
    echo "dc vforce 0.7 0.04 -0.004"
    echo "wrdata dc_$sweep.txt $vecs"
    echo ".endc"
    echo ".end"
  } > dc_$sweep.sp
done

# the two sweeps run side by side; each must finish and leave its data
ngspice -b dc_a.sp > dc_a.log 2>&1 & pid_a=$!
ngspice -b dc_b.sp > dc_b.log 2>&1 & pid_b=$!
status=0
wait $pid_a || { echo "retain_dc: sweep a failed, see dc_a.log"; status=1; }
wait $pid_b || { echo "retain_dc: sweep b failed, see dc_b.log"; status=1; }
[ $status -eq 0 ] || exit 1
for sweep in a b; do
  [ -s dc_$sweep.txt ] && [ -s op_$sweep.txt ] || { echo "retain_dc: sweep $sweep wrote no data, see dc_$sweep.log"; exit 1; }
done

python3 "$root/benches/retain_post.py" start-code . > start_code.log 2>&1 \
  || { cat start_code.log; echo "retain_dc: no start code"; exit 1; }
cat start_code.log
