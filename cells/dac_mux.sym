v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 820 -130 820 -130 -20 {}
T {@symname} -60 825 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 4 130 0 150 0 {}
T {vdd} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout}
L 4 130 20 150 20 {}
T {vss} 125 14 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 4 -150 0 -130 0 {}
T {code0} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=code0 dir=in}
L 4 -150 20 -130 20 {}
T {code1} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=code1 dir=in}
L 4 -150 40 -130 40 {}
T {code2} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=code2 dir=in}
L 4 -150 60 -130 60 {}
T {code3} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=code3 dir=in}
L 4 -150 80 -130 80 {}
T {code4} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=code4 dir=in}
L 4 -150 100 -130 100 {}
T {t10} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=t10 dir=in}
L 4 -150 120 -130 120 {}
T {t11} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=t11 dir=in}
L 4 -150 140 -130 140 {}
T {t12} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=t12 dir=in}
L 4 -150 160 -130 160 {}
T {t13} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=t13 dir=in}
L 4 -150 180 -130 180 {}
T {t14} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=t14 dir=in}
L 4 -150 200 -130 200 {}
T {t15} -125 194 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=t15 dir=in}
L 4 -150 220 -130 220 {}
T {t16} -125 214 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=t16 dir=in}
L 4 -150 240 -130 240 {}
T {t17} -125 234 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=t17 dir=in}
L 4 -150 260 -130 260 {}
T {t18} -125 254 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=t18 dir=in}
L 4 -150 280 -130 280 {}
T {t19} -125 274 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=t19 dir=in}
L 4 -150 300 -130 300 {}
T {t20} -125 294 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=t20 dir=in}
L 4 -150 320 -130 320 {}
T {t21} -125 314 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=t21 dir=in}
L 4 -150 340 -130 340 {}
T {t22} -125 334 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=t22 dir=in}
L 4 -150 360 -130 360 {}
T {t23} -125 354 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=t23 dir=in}
L 4 -150 380 -130 380 {}
T {t24} -125 374 0 0 0.2 0.2 {}
B 5 -152.5 377.5 -147.5 382.5 {name=t24 dir=in}
L 4 -150 400 -130 400 {}
T {t25} -125 394 0 0 0.2 0.2 {}
B 5 -152.5 397.5 -147.5 402.5 {name=t25 dir=in}
L 4 -150 420 -130 420 {}
T {t26} -125 414 0 0 0.2 0.2 {}
B 5 -152.5 417.5 -147.5 422.5 {name=t26 dir=in}
L 4 -150 440 -130 440 {}
T {t27} -125 434 0 0 0.2 0.2 {}
B 5 -152.5 437.5 -147.5 442.5 {name=t27 dir=in}
L 4 -150 460 -130 460 {}
T {t28} -125 454 0 0 0.2 0.2 {}
B 5 -152.5 457.5 -147.5 462.5 {name=t28 dir=in}
L 4 -150 480 -130 480 {}
T {t29} -125 474 0 0 0.2 0.2 {}
B 5 -152.5 477.5 -147.5 482.5 {name=t29 dir=in}
L 4 -150 500 -130 500 {}
T {t30} -125 494 0 0 0.2 0.2 {}
B 5 -152.5 497.5 -147.5 502.5 {name=t30 dir=in}
L 4 -150 520 -130 520 {}
T {t31} -125 514 0 0 0.2 0.2 {}
B 5 -152.5 517.5 -147.5 522.5 {name=t31 dir=in}
L 4 -150 540 -130 540 {}
T {t32} -125 534 0 0 0.2 0.2 {}
B 5 -152.5 537.5 -147.5 542.5 {name=t32 dir=in}
L 4 -150 560 -130 560 {}
T {t33} -125 554 0 0 0.2 0.2 {}
B 5 -152.5 557.5 -147.5 562.5 {name=t33 dir=in}
L 4 -150 580 -130 580 {}
T {t34} -125 574 0 0 0.2 0.2 {}
B 5 -152.5 577.5 -147.5 582.5 {name=t34 dir=in}
L 4 -150 600 -130 600 {}
T {t35} -125 594 0 0 0.2 0.2 {}
B 5 -152.5 597.5 -147.5 602.5 {name=t35 dir=in}
L 4 -150 620 -130 620 {}
T {t36} -125 614 0 0 0.2 0.2 {}
B 5 -152.5 617.5 -147.5 622.5 {name=t36 dir=in}
L 4 -150 640 -130 640 {}
T {t37} -125 634 0 0 0.2 0.2 {}
B 5 -152.5 637.5 -147.5 642.5 {name=t37 dir=in}
L 4 -150 660 -130 660 {}
T {t38} -125 654 0 0 0.2 0.2 {}
B 5 -152.5 657.5 -147.5 662.5 {name=t38 dir=in}
L 4 -150 680 -130 680 {}
T {t39} -125 674 0 0 0.2 0.2 {}
B 5 -152.5 677.5 -147.5 682.5 {name=t39 dir=in}
L 4 -150 700 -130 700 {}
T {t40} -125 694 0 0 0.2 0.2 {}
B 5 -152.5 697.5 -147.5 702.5 {name=t40 dir=in}
L 4 -150 720 -130 720 {}
T {t41} -125 714 0 0 0.2 0.2 {}
B 5 -152.5 717.5 -147.5 722.5 {name=t41 dir=in}
L 4 -150 740 -130 740 {}
T {t42} -125 734 0 0 0.2 0.2 {}
B 5 -152.5 737.5 -147.5 742.5 {name=t42 dir=in}
L 4 -150 760 -130 760 {}
T {t43} -125 754 0 0 0.2 0.2 {}
B 5 -152.5 757.5 -147.5 762.5 {name=t43 dir=in}
L 4 -150 780 -130 780 {}
T {t44} -125 774 0 0 0.2 0.2 {}
B 5 -152.5 777.5 -147.5 782.5 {name=t44 dir=in}
L 4 130 40 150 40 {}
T {vtgt} 125 34 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vtgt dir=out}
L 4 130 60 150 60 {}
T {vstop} 125 54 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vstop dir=out}
