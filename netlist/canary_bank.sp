* canary_bank: four canary categories and their failure detectors
*
* Category i is a canary_tile whose header gate sits at vctrl_i = 40*i mV (i = 0..3): vss for
* category 0, then the string taps 2, 4 and 6 (40, 80, 120 mV). Each tile's centre-cell nodes
* q/qb go to one detector (inp = q, inn = qb); fail_i = 1 when the canary no longer holds its
* written '1' at the strobe's rising edge. All tiles share the rail vddr, the sink bias vbn (the
* gate of the regulator bias's diode-connected nfet_01v8 W=0.5 L=4, 5 nA at tt) and the write
* pair cwr/cwr_n (1.8 V logic from kit buffers, cwr high = write); all detectors share strobe.
*
* Levels: leaves canary_tile and detector are supplied by the sign-off tool (no .include here).

.subckt canary_bank vddr vdd vss vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3

xt0 vddr vss    vbn cwr cwr_n q0 qb0 vss canary_tile
xt1 vddr vctrl1 vbn cwr cwr_n q1 qb1 vss canary_tile
xt2 vddr vctrl2 vbn cwr cwr_n q2 qb2 vss canary_tile
xt3 vddr vctrl3 vbn cwr cwr_n q3 qb3 vss canary_tile

xd0 q0 qb0 strobe fail0 vdd vss detector
xd1 q1 qb1 strobe fail1 vdd vss detector
xd2 q2 qb2 strobe fail2 vdd vss detector
xd3 q3 qb3 strobe fail3 vdd vss detector

* estimated wire capacitance: q/qb route from the tile's centre cell to its detector beside the
* tile, about 15 um of metal 1/2 at ~0.07 fF/um each (plain C, not a kit device)
cwq0 q0 vss 1f
cwb0 qb0 vss 1f
cwq1 q1 vss 1f
cwb1 qb1 vss 1f
cwq2 q2 vss 1f
cwb2 qb2 vss 1f
cwq3 q3 vss 1f
cwb3 qb3 vss 1f

.ends canary_bank
