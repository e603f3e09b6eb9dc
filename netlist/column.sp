* column: one bitline pair of the 16x16 array, 16 bitcells with their precharge, write driver
* and StrongARM sense amplifier. Leaf cells come from cells/ (supplied by the sign-off tool).
*   wl0..wl15  word lines, from the array's wl_drivers (xb<r> sits on wl<r>)
*   pre_n      precharge and equaliser on while low (standby and the cycle between accesses); the
*              precharge leaf holds its turn-on off 2 to 7 ns, so the sense amplifiers latch first
*   sae        sense-amplifier enable: reset while low, evaluates on the rising edge
*   wen, d     write enable and data: d=1 pulls blb low (q=1), d=0 pulls bl low (q=0)
*   dout       sensed data, 1 for a stored 1 (bl > blb); held from one sae rise to the next
*   vddr       retention rail (cells and precharge); vdd the periphery supply; vss ground

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d dout vddr vdd vss
xb0 bl blb wl0 vddr vss bitcell
xb1 bl blb wl1 vddr vss bitcell
xb2 bl blb wl2 vddr vss bitcell
xb3 bl blb wl3 vddr vss bitcell
xb4 bl blb wl4 vddr vss bitcell
xb5 bl blb wl5 vddr vss bitcell
xb6 bl blb wl6 vddr vss bitcell
xb7 bl blb wl7 vddr vss bitcell
xb8 bl blb wl8 vddr vss bitcell
xb9 bl blb wl9 vddr vss bitcell
xb10 bl blb wl10 vddr vss bitcell
xb11 bl blb wl11 vddr vss bitcell
xb12 bl blb wl12 vddr vss bitcell
xb13 bl blb wl13 vddr vss bitcell
xb14 bl blb wl14 vddr vss bitcell
xb15 bl blb wl15 vddr vss bitcell
xpc bl blb pre_n vddr vdd vss precharge
xwd bl blb d wen vdd vss write_driver
xsa bl blb sae dout vdd vss sense_amp
* Bitline wire capacitance: an ESTIMATE, not extracted. 16 cells at about 2 um pitch along the
* bitline plus about 8 um to the periphery is about 40 um of metal 1; at about 0.15 fF/um (area,
* fringe and coupling to the neighbour bitline) that is about 6 fF on each line. The cells' own
* access-drain junctions and the periphery gates come from the devices.
cwbl bl vss 6f
cwblb blb vss 6f
.ends column
