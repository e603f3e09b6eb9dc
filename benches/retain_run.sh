#!/bin/sh
# retain's runs: the deck's circuit (run.sp, as the sign-off tool wrote it, with its models, corner,
# parameters and mismatch seed) simulated in three ngspice processes, one after the other, in the run
# folder. The deck's own process instantiates nothing; this script takes the circuit out of its
# retain_circuit wrapper.
#
# Why three processes: the co-simulated logic (Icarus, in d_cosim) runs once per process and is not
# evaluated in a DC analysis, so the DC analyses cannot share the transient's process; each process
# holds the whole circuit (about 2.5 GB with mismatch, one model card an instance), so only one runs
# at a time. The same netlist text and seed give every run the same mismatch instance. In DC the
# logic's bridges hold all zeros, the standby hold (switch off, precharge on, word lines and canary
# write low); the bench's rail source is switched in.
#
# Cell states in DC are set by bench switches that tie each cell's low storage node to ground at the
# first point of a sweep only, and are then followed by continuation (nodesets alone were lost whenever
# the operating point needed gmin stepping, which left cells on their metastable point). A cell found
# off its set state at a released point fails the run (retain_post.py).
#
#   1. DC, dc_a.sp, dc_b.sp, dc_c.sp: sweep a sets every array cell to the checkerboard, sweep b to its
#      inverse (each cell's two stored values), and releases them while the canaries stay held; sweep c
#      releases the canary centre cells, set to 1, while the array stays held. Each sweeps the rail down
#      in 6 mV steps, in chunks of fourteen steps, each chunk's first point held by the fixture and the
#      rest released (dc_a.txt, dc_b.txt, dc_c.txt, appended): a and b from 0.504 V, c from 0.756 V on
#      the same grid (canaries fail up to about 0.62 V at ss, 0 C); a cell or canary that has lost its
#      state by the sweep's first released point fails the run (retain_post.py). After each chunk retain_post.py chunk says whether the first array cell (a, b) or
#      category c's canary (c) has lost its state: then the sweep stops, since the worst DRV is that
#      first loss and the cells still held would read high, never low. No sweep goes below 0.1 V. At a step where a
#      cell's state vanishes Newton must follow a jump: with ngspice's default of 50 iterations it gave
#      up and fell back to gmin stepping, which took about 30 s each time and left other, still bistable
#      cells off their states (149 cells read as lost in a sweep from 0.4 to 0.26 V, against 12 with the
#      jump followed); itl2 = 400 lets Newton follow it. retain_post.py start-code then writes
#      start_code.raw.
#   2. the transient, tran.sp: the start code applied, then calibration, write, standby, wake and
#      read-back (tran.txt, times.txt) and the held rail (hold.txt).
#   3. leakage, leak.sp: the array's supply current with the cells in the written pattern, released at
#      1.8 V and at the held rail (leak_18.txt, leak_hold.txt), with gmin at 1e-15 S so that the kit
#      default of 1e-12 S across every junction does not swamp the array's nA leakage (the sweeps keep
#      the default: at 1e-15 S each point converged about ten times slower).
# Usage: sh $ROOT/benches/retain_run.sh $ROOT, from the deck's control block, in the run folder.
set -eu
root=$1
[ -f run.sp ] || { echo "retain_run: no run.sp in $(pwd)"; exit 1; }

# the circuit of the run, out of its wrapper; its control block, idle circuit and final .end removed;
# the array's supply pin probed (.probe reaches top-level instances only)
sed -e '/^\.control/,/^\.endc/d' -e '/^\.end[ \t]*$/d' -e '/^\.subckt retain_circuit/d' \
    -e '/^\.ends retain_circuit/d' -e '/^vidle /d' -e '/^ridle /d' -e '/^xuse_/d' run.sp > dc_net.sp
grep -q '^xarr' dc_net.sp || { echo "retain_run: no circuit in run.sp"; exit 1; }
echo ".probe i(xarr,52)" >> dc_net.sp

# fixture: the lines that hold array pattern $1 (0 checkerboard, 1 inverse) and the canaries at 1
# while fset is high, and the vectors every analysis writes
fixture() {
  echo "* set-state fixture (bench): bit(r, c) = (r + c + $1) mod 2, canary centre cells at 1. Each cell's"
  echo "* low node is tied to ground through a bench switch closed only while fset is high (the first point"
  echo "* of a sweep); the cell raises its other node itself, so the released point is close by."
  echo ".model sw_set sw vt=0.5 vh=0.01 ron=1k roff=1e15"
  r=0
  while [ $r -lt 16 ]; do
    c=0
    while [ $c -lt 16 ]; do
      if [ $(( (r + c + $1) % 2 )) -eq 1 ]; then low=qb; else low=q; fi
      echo "sset_${r}_$c xarr.xc$c.xb$r.$low 0 fset 0 sw_set"
      c=$((c + 1))
    done
    r=$((r + 1))
  done
  for i in 0 1 2 3; do echo "sset_c$i xcan.qb$i 0 fsetc 0 sw_set"; done
  # hints for the regulator's string and bias, whose res_xhigh_po bodies otherwise overflow in the
  # operating point at each chunk's start (as the regulator's own pm bench does)
  echo ".nodeset v(xreg.xcore.xbias.vbp)=0.89 v(xreg.xcore.vbnm)=0.53 v(xreg.xcore.xstart)=0"
  k=1
  while [ $k -le 44 ]; do
    case $k in 2) n=vctrl1 ;; 4) n=vctrl2 ;; 6) n=vctrl3 ;; *) n=xreg.xcore.t$k ;; esac
    echo ".nodeset v($n)=$(awk -v k=$k 'BEGIN { printf "%.2f", 0.02 * k }')"
    k=$((k + 1))
  done
}
vectors() {
  v="xarr:vddr#branch"
  r=0
  while [ $r -lt 16 ]; do
    c=0
    while [ $c -lt 16 ]; do v="$v v(xarr.xc$c.xb$r.q) v(xarr.xc$c.xb$r.qb)"; c=$((c + 1)); done
    r=$((r + 1))
  done
  for i in 0 1 2 3; do v="$v v(xcan.q$i) v(xcan.qb$i)"; done
  echo "$v"
}
control_head() {
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "alter vfctl dc=1.8"
}
run() {  # run deck $1.sp, which must write the files named after it
  name=$1; shift
  ngspice -b $name.sp > $name.log 2>&1 || { echo "retain_run: $name failed, see $name.log"; exit 1; }
  for f in "$@"; do
    [ -s "$f" ] || { echo "retain_run: $name wrote no $f, see $name.log"; exit 1; }
  done
}

# ---- 1. DC: the worst DRV and category c's static rail, then the start code ----
# Three sweeps: a and b release the array (set to the checkerboard, then its inverse) and keep the canaries
# held; c releases the canaries and keeps the array held (checkerboard). A flip is a jump that can make
# ngspice re-solve the whole circuit and put still bistable cells off their states, so no sweep lets
# cells of the other kind flip: the canaries, which by design lose their states above the array's worst
# DRV, would otherwise corrupt the array's figures before its own first loss.
rm -f dc_a.txt dc_b.txt dc_c.txt start_code.raw tran.txt times.txt hold.txt leak_18.txt leak_hold.txt
for sweep in a b c; do
  inv=0; [ "$sweep" = b ] && inv=1
  win="(abs(v(vforce_n) - v(vwin_n)) < 0.001) ? 1 : 0"
  if [ "$sweep" = c ]; then arr="1"; can="$win"; v0=0.756; else arr="$win"; can="1"; v0=0.504; fi
  {
    cat dc_net.sp
    fixture $inv
    echo "vwin vwin_n 0 dc $v0"
    echo "bset fset 0 v = $arr"
    echo "bsetc fsetc 0 v = $can"
    echo ".options itl2=400"
    control_head
    echo "set appendwrite"
    echo "setplot const"
    echo "let vs = $v0"
    echo "while vs > 0.1"
    echo "  alter vwin dc = \$&vs"
    echo "  let ve = vs - 0.084"
    echo "  dc vforce \$&vs \$&ve -0.006"
    echo "  wrdata dc_$sweep.txt $(vectors)"
    echo "  shell python3 $root/benches/retain_post.py chunk . $sweep"
    echo "  load stop.raw"
    echo "  if stop > 0.5"
    echo "    break"
    echo "  end"
    echo "  setplot const"
    echo "  let vs = ve"
    echo "end"
    echo ".endc"
    echo ".end"
  } > dc_$sweep.sp
  run dc_$sweep dc_$sweep.txt
done
python3 "$root/benches/retain_post.py" start-code . > start_code.log 2>&1 \
  || { cat start_code.log; echo "retain_run: no start code"; exit 1; }
cat start_code.log

# ---- 2. the transient ----
tvecs="v(vddr) v(sleep) v(clk) v(cal) v(cwr) v(strobe) v(cal_done) v(cal_err) v(ready) v(alarm) v(abv)"
tvecs="$tvecs v(code0) v(code1) v(code2) v(code3) v(code4) v(xreg.xcore.vtgt)"
c=0
while [ $c -lt 16 ]; do tvecs="$tvecs v(q$c)"; c=$((c + 1)); done
{
  cat dc_net.sp
  echo ".control"
  echo "set num_threads=1"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "load start_code.raw"
  for b in 4 3 2 1 0; do echo "alter vc0_$b dc = \$&c${b}v"; done
  echo "save $tvecs"
  echo "run"
  echo "rusage totaltime"
  echo "wrdata tran.txt $tvecs"
  echo "print tw ts tk > times.txt"
  echo "meas tran vhold avg v(vddr) from=\$&tk5 to=\$&tk"
  echo "print vhold > hold.txt"
  echo ".endc"
  echo ".end"
} > tran.sp
run tran tran.txt times.txt hold.txt

# ---- 3. leakage at the held rail and at 1.8 V ----
rail=$(sed -n 's/^vhold *= *\([-+0-9.eE]*\).*/\1/p' hold.txt)
pattern=$(sed -n 's/^\.param pattern=\([01]\).*/\1/p' run.sp | tail -n 1)
[ -n "$pattern" ] || { echo "retain_run: run.sp sets no pattern"; exit 1; }
railp=$(awk -v r="$rail" 'BEGIN { if (r + 0 < 0.1 || r + 0 > 1.0) exit 1; printf "%.6f", r + 0.004 }') \
  || { echo "retain_run: held rail '$rail' out of range"; exit 1; }
{
  cat dc_net.sp
  fixture "$pattern"
  echo "bset fset 0 v = ((abs(v(vforce_n) - 1.804) < 0.001) || (abs(v(vforce_n) - $railp) < 0.001)) ? 1 : 0"
  echo "bsetc fsetc 0 v = 1"
  echo ".options gmin=1e-15 itl2=400"
  control_head
  echo "dc vforce 1.804 1.8 -0.004"
  echo "wrdata leak_18.txt $(vectors)"
  echo "dc vforce $railp $rail -0.004"
  echo "wrdata leak_hold.txt $(vectors)"
  echo ".endc"
  echo ".end"
} > leak.sp
run leak leak_18.txt leak_hold.txt
