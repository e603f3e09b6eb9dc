* tian_probe: known-answer test of the loop-gain arithmetic in benches/pm.sp (plain ngspice, no kit)
* A two-stage loop of ideal transconductors with resistive and capacitive loads on both sides of the
* cut (so the cut is bilateral, as at the regulator's VFB): c -> gm1 (inverting) -> a -> probe -> b ->
* gm2 -> c. Its return ratio is known in closed form: T = gm1 gm2 Zab Zc, with Zab the joined a-b node
* and Zc the node c. The probe and the formula are those of benches/pm.sp. The test fails (exit 1) if
* the phase margin or the crossover from the probe differ from the closed form by more than 0.2 deg or
* 1%, and if the probe read the other way round agrees with the closed form within 1 dB at low frequency.
* Run: ngspice -b tests/cases/tian_probe.sp

.param sw=0
G1 a 0 c 0 2u
R1 a 0 1Meg
C1 a 0 2p
Rb b 0 2Meg
Cb b 0 1p
G2 0 c b 0 10u
R2 c 0 500k
C2 c 0 0.5p
* probe as in pm.sp: + side on the load side (b), - side on the driving side (a)
Vprobe b a dc 0 ac {1-sw}
Iprobe 0 b dc 0 ac {sw}

.control
set num_threads=1
ac dec 50 1k 10g
alterparam sw=1
reset
ac dec 50 1k 10g
let tv = (1 - ac1.v(b)) / ac1.v(b)
let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
let t = (tv * ti - 1) / (tv + ti + 2)
let s = 2 * pi * frequency * j(1)
let zab = 1 / (1/1Meg + s*2p + 1/2Meg + s*1p)
let zc = 500k / (1 + s * 500k * 0.5p)
let texact = 2u * 10u * zab * zc
let tdb = db(t)
let tph = cph(t) * 180 / pi
let edb = db(texact)
let eph = cph(texact) * 180 / pi
meas ac f_probe when tdb=0 fall=1
meas ac p_probe find tph when tdb=0 fall=1
meas ac f_exact when edb=0 fall=1
meas ac p_exact find eph when edb=0 fall=1
let pm_probe = 180 + p_probe
let pm_exact = 180 + p_exact
echo "pm_probe_deg = $&pm_probe"
echo "pm_exact_deg = $&pm_exact"
if (abs(pm_probe - pm_exact) > 0.2) | (abs(f_probe / f_exact - 1) > 0.01) | (pm_exact < 20) | (pm_exact > 80)
  echo "FAIL: the probe does not give the closed-form loop gain"
  quit 1
end
* the same arithmetic with the probe read the wrong way round (signs of both injections swapped)
let tv_w = (1 + ac1.v(b)) / (-ac1.v(b))
let ti_w = -ac2.i(vprobe) / (1 + ac2.i(vprobe))
let t_w = (tv_w * ti_w - 1) / (tv_w + ti_w + 2)
let dev = abs(db(t_w[0]) - db(texact[0]))
if dev < 1
  echo "FAIL: a reversed probe passes as well, so the check cannot see the orientation"
  quit 1
end
echo "tian_probe = pass"
quit 0
.endc
.end
