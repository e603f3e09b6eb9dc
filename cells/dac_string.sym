v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 940 -130 940 -130 -20 {}
T {@symname} -60 945 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 4 130 0 150 0 {}
T {vref} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vref dir=inout}
L 4 130 20 150 20 {}
T {vss} 125 14 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 4 130 40 150 40 {}
T {t1} 125 34 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=t1 dir=out}
L 4 130 60 150 60 {}
T {t2} 125 54 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=t2 dir=out}
L 4 130 80 150 80 {}
T {t3} 125 74 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=t3 dir=out}
L 4 130 100 150 100 {}
T {t4} 125 94 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=t4 dir=out}
L 4 130 120 150 120 {}
T {t5} 125 114 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=t5 dir=out}
L 4 130 140 150 140 {}
T {t6} 125 134 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=t6 dir=out}
L 4 130 160 150 160 {}
T {t7} 125 154 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=t7 dir=out}
L 4 130 180 150 180 {}
T {t8} 125 174 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=t8 dir=out}
L 4 130 200 150 200 {}
T {t9} 125 194 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=t9 dir=out}
L 4 130 220 150 220 {}
T {t10} 125 214 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=t10 dir=out}
L 4 130 240 150 240 {}
T {t11} 125 234 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=t11 dir=out}
L 4 130 260 150 260 {}
T {t12} 125 254 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=t12 dir=out}
L 4 130 280 150 280 {}
T {t13} 125 274 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=t13 dir=out}
L 4 130 300 150 300 {}
T {t14} 125 294 0 1 0.2 0.2 {}
B 5 147.5 297.5 152.5 302.5 {name=t14 dir=out}
L 4 130 320 150 320 {}
T {t15} 125 314 0 1 0.2 0.2 {}
B 5 147.5 317.5 152.5 322.5 {name=t15 dir=out}
L 4 130 340 150 340 {}
T {t16} 125 334 0 1 0.2 0.2 {}
B 5 147.5 337.5 152.5 342.5 {name=t16 dir=out}
L 4 130 360 150 360 {}
T {t17} 125 354 0 1 0.2 0.2 {}
B 5 147.5 357.5 152.5 362.5 {name=t17 dir=out}
L 4 130 380 150 380 {}
T {t18} 125 374 0 1 0.2 0.2 {}
B 5 147.5 377.5 152.5 382.5 {name=t18 dir=out}
L 4 130 400 150 400 {}
T {t19} 125 394 0 1 0.2 0.2 {}
B 5 147.5 397.5 152.5 402.5 {name=t19 dir=out}
L 4 130 420 150 420 {}
T {t20} 125 414 0 1 0.2 0.2 {}
B 5 147.5 417.5 152.5 422.5 {name=t20 dir=out}
L 4 130 440 150 440 {}
T {t21} 125 434 0 1 0.2 0.2 {}
B 5 147.5 437.5 152.5 442.5 {name=t21 dir=out}
L 4 130 460 150 460 {}
T {t22} 125 454 0 1 0.2 0.2 {}
B 5 147.5 457.5 152.5 462.5 {name=t22 dir=out}
L 4 130 480 150 480 {}
T {t23} 125 474 0 1 0.2 0.2 {}
B 5 147.5 477.5 152.5 482.5 {name=t23 dir=out}
L 4 130 500 150 500 {}
T {t24} 125 494 0 1 0.2 0.2 {}
B 5 147.5 497.5 152.5 502.5 {name=t24 dir=out}
L 4 130 520 150 520 {}
T {t25} 125 514 0 1 0.2 0.2 {}
B 5 147.5 517.5 152.5 522.5 {name=t25 dir=out}
L 4 130 540 150 540 {}
T {t26} 125 534 0 1 0.2 0.2 {}
B 5 147.5 537.5 152.5 542.5 {name=t26 dir=out}
L 4 130 560 150 560 {}
T {t27} 125 554 0 1 0.2 0.2 {}
B 5 147.5 557.5 152.5 562.5 {name=t27 dir=out}
L 4 130 580 150 580 {}
T {t28} 125 574 0 1 0.2 0.2 {}
B 5 147.5 577.5 152.5 582.5 {name=t28 dir=out}
L 4 130 600 150 600 {}
T {t29} 125 594 0 1 0.2 0.2 {}
B 5 147.5 597.5 152.5 602.5 {name=t29 dir=out}
L 4 130 620 150 620 {}
T {t30} 125 614 0 1 0.2 0.2 {}
B 5 147.5 617.5 152.5 622.5 {name=t30 dir=out}
L 4 130 640 150 640 {}
T {t31} 125 634 0 1 0.2 0.2 {}
B 5 147.5 637.5 152.5 642.5 {name=t31 dir=out}
L 4 130 660 150 660 {}
T {t32} 125 654 0 1 0.2 0.2 {}
B 5 147.5 657.5 152.5 662.5 {name=t32 dir=out}
L 4 130 680 150 680 {}
T {t33} 125 674 0 1 0.2 0.2 {}
B 5 147.5 677.5 152.5 682.5 {name=t33 dir=out}
L 4 130 700 150 700 {}
T {t34} 125 694 0 1 0.2 0.2 {}
B 5 147.5 697.5 152.5 702.5 {name=t34 dir=out}
L 4 130 720 150 720 {}
T {t35} 125 714 0 1 0.2 0.2 {}
B 5 147.5 717.5 152.5 722.5 {name=t35 dir=out}
L 4 130 740 150 740 {}
T {t36} 125 734 0 1 0.2 0.2 {}
B 5 147.5 737.5 152.5 742.5 {name=t36 dir=out}
L 4 130 760 150 760 {}
T {t37} 125 754 0 1 0.2 0.2 {}
B 5 147.5 757.5 152.5 762.5 {name=t37 dir=out}
L 4 130 780 150 780 {}
T {t38} 125 774 0 1 0.2 0.2 {}
B 5 147.5 777.5 152.5 782.5 {name=t38 dir=out}
L 4 130 800 150 800 {}
T {t39} 125 794 0 1 0.2 0.2 {}
B 5 147.5 797.5 152.5 802.5 {name=t39 dir=out}
L 4 130 820 150 820 {}
T {t40} 125 814 0 1 0.2 0.2 {}
B 5 147.5 817.5 152.5 822.5 {name=t40 dir=out}
L 4 130 840 150 840 {}
T {t41} 125 834 0 1 0.2 0.2 {}
B 5 147.5 837.5 152.5 842.5 {name=t41 dir=out}
L 4 130 860 150 860 {}
T {t42} 125 854 0 1 0.2 0.2 {}
B 5 147.5 857.5 152.5 862.5 {name=t42 dir=out}
L 4 130 880 150 880 {}
T {t43} 125 874 0 1 0.2 0.2 {}
B 5 147.5 877.5 152.5 882.5 {name=t43 dir=out}
L 4 130 900 150 900 {}
T {t44} 125 894 0 1 0.2 0.2 {}
B 5 147.5 897.5 152.5 902.5 {name=t44 dir=out}
